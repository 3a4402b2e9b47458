* strobe_rx, a cut-down extraction with three wiring capacitors
.subckt strobe_rx inp inn en hyst1 hyst0 out vdd vss
X0 xm xp vdd vdd sg13_lv_pmos w=0.735u l=0.26u
X1 gp dm cap_cmim w=16u l=16u
Cw0 a btail 1.5e-15
Cw1 a dmir
+ 2f
cw2 xp vss 0.5fF
.ends strobe_rx
