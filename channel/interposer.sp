* Sigla interposer line, three coupled 4 mm conductors over the ground plane

.subckt interposer_section in1 in2 in3 out1 out2 out3

* section length, 26 sections of about 1 ps over 4 mm
.param len = {4 / 26}

* DC resistance, 6.25 ohm/mm (3 um x 1 um copper at 1.9 uohm cm), set for 2.0 dB at 1 GHz
.param rdc = {6.25 * len}

* skin branches, fitted to Rdc sqrt(1 + f/10 GHz) up to 40 GHz within 6% of Rdc
* Their inductors add 0.11 nH/mm of internal inductance at low frequency, which fades above 5 GHz.
.param rskin1 = {0.290 * rdc * sqrt(chan_rho)}
.param lskin1 = {0.290 * rdc * sqrt(chan_rho) / 31.416e9}
.param rskin2 = {1.239 * rdc * sqrt(chan_rho)}
.param lskin2 = {1.239 * rdc * sqrt(chan_rho) / 157.08e9}

* external inductance, 0.20 nH/mm from LC = er/c^2 with oxide er 3.9
.param lext = {0.20e-9 * len}

* capacitance, 0.22 pF/mm for 3 um over 1 um of oxide with fringes, which puts the lane time constant near 80 ps
* Each line sees 10% of it to a neighbour and 1% across the victim, which screens the outer pair.
.param ctotal = {0.22e-12 * len}
.param cnear = {0.10 * ctotal}
.param cfar = {0.01 * ctotal}

* ground capacitance
.param cground_inner = {ctotal - 2 * cnear}
.param cground_outer = {ctotal - cnear - cfar}

* series path, aggressor 1
R1 in1 r1 {rdc * chan_rho}
Rskin1a r1 s1 {rskin1}
Lskin1a r1 s1 {lskin1}
Rskin1b s1 t1 {rskin2}
Lskin1b s1 t1 {lskin2}
L1 t1 out1 {lext}

* series path, victim
R2 in2 r2 {rdc * chan_rho}
Rskin2a r2 s2 {rskin1}
Lskin2a r2 s2 {lskin1}
Rskin2b s2 t2 {rskin2}
Lskin2b s2 t2 {lskin2}
L2 t2 out2 {lext}

* series path, aggressor 2
R3 in3 r3 {rdc * chan_rho}
Rskin3a r3 s3 {rskin1}
Lskin3a r3 s3 {lskin1}
Rskin3b s3 t3 {rskin2}
Lskin3b s3 t3 {lskin2}
L3 t3 out3 {lext}

* inductive coupling, 0.06 across the victim because it screens the field only partly
K12 L1 L2 0.15
K23 L2 L3 0.15
K13 L1 L3 0.06

* shunt to ground, 1% relaxing at 10 GHz as oxide loss (tan delta about 0.005)
C1 out1 0 {0.99 * cground_outer}
Cdiel1 out1 d1 {0.01 * cground_outer}
Rdiel1 d1 0 {1 / (62.832e9 * 0.01 * cground_outer)}
C2 out2 0 {0.99 * cground_inner}
Cdiel2 out2 d2 {0.01 * cground_inner}
Rdiel2 d2 0 {1 / (62.832e9 * 0.01 * cground_inner)}
C3 out3 0 {0.99 * cground_outer}
Cdiel3 out3 d3 {0.01 * cground_outer}
Rdiel3 d3 0 {1 / (62.832e9 * 0.01 * cground_outer)}

* mutual capacitance
C12 out1 out2 {cnear}
C23 out2 out3 {cnear}
C13 out1 out3 {cfar}
.ends interposer_section

.subckt interposer a1_in v_in a2_in a1_out v_out a2_out
X1 a1_in v_in a2_in a1_n1 v_n1 a2_n1 interposer_section
X2 a1_n1 v_n1 a2_n1 a1_n2 v_n2 a2_n2 interposer_section
X3 a1_n2 v_n2 a2_n2 a1_n3 v_n3 a2_n3 interposer_section
X4 a1_n3 v_n3 a2_n3 a1_n4 v_n4 a2_n4 interposer_section
X5 a1_n4 v_n4 a2_n4 a1_n5 v_n5 a2_n5 interposer_section
X6 a1_n5 v_n5 a2_n5 a1_n6 v_n6 a2_n6 interposer_section
X7 a1_n6 v_n6 a2_n6 a1_n7 v_n7 a2_n7 interposer_section
X8 a1_n7 v_n7 a2_n7 a1_n8 v_n8 a2_n8 interposer_section
X9 a1_n8 v_n8 a2_n8 a1_n9 v_n9 a2_n9 interposer_section
X10 a1_n9 v_n9 a2_n9 a1_n10 v_n10 a2_n10 interposer_section
X11 a1_n10 v_n10 a2_n10 a1_n11 v_n11 a2_n11 interposer_section
X12 a1_n11 v_n11 a2_n11 a1_n12 v_n12 a2_n12 interposer_section
X13 a1_n12 v_n12 a2_n12 a1_n13 v_n13 a2_n13 interposer_section
X14 a1_n13 v_n13 a2_n13 a1_n14 v_n14 a2_n14 interposer_section
X15 a1_n14 v_n14 a2_n14 a1_n15 v_n15 a2_n15 interposer_section
X16 a1_n15 v_n15 a2_n15 a1_n16 v_n16 a2_n16 interposer_section
X17 a1_n16 v_n16 a2_n16 a1_n17 v_n17 a2_n17 interposer_section
X18 a1_n17 v_n17 a2_n17 a1_n18 v_n18 a2_n18 interposer_section
X19 a1_n18 v_n18 a2_n18 a1_n19 v_n19 a2_n19 interposer_section
X20 a1_n19 v_n19 a2_n19 a1_n20 v_n20 a2_n20 interposer_section
X21 a1_n20 v_n20 a2_n20 a1_n21 v_n21 a2_n21 interposer_section
X22 a1_n21 v_n21 a2_n21 a1_n22 v_n22 a2_n22 interposer_section
X23 a1_n22 v_n22 a2_n22 a1_n23 v_n23 a2_n23 interposer_section
X24 a1_n23 v_n23 a2_n23 a1_n24 v_n24 a2_n24 interposer_section
X25 a1_n24 v_n24 a2_n24 a1_n25 v_n25 a2_n25 interposer_section
X26 a1_n25 v_n25 a2_n25 a1_out v_out a2_out interposer_section
.ends interposer
