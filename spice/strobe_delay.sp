* 6-bit strobe delay line with switched MOS-gate loads
.subckt strobe_delay in code5 code4 code3 code2 code1 code0 out outb vdd vss

* coarse decode, a<r> is high when code[5:3] > r
XP0a d0x code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; nor3
XP0b d0y code4 d0x vdd sg13_lv_pmos w=0.3u l=0.13u
XP0c na0 code3 d0y vdd sg13_lv_pmos w=0.3u l=0.13u
XN0a na0 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN0b na0 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN0c na0 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP1a d1x code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; nor2
XP1b na1 code4 d1x vdd sg13_lv_pmos w=0.3u l=0.13u
XN1a na1 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN1b na1 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP2a d2x code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; aoi21
XP2b na2 code4 d2x vdd sg13_lv_pmos w=0.3u l=0.13u
XP2c na2 code3 d2x vdd sg13_lv_pmos w=0.3u l=0.13u
XN2a na2 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2b na2 code4 d2y vss sg13_lv_nmos w=0.3u l=0.13u
XN2c d2y code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP3a na3 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; a3 is code5 itself
XN3a na3 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP4a na4 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; oai21
XP4b d4x code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XP4c na4 code3 d4x vdd sg13_lv_pmos w=0.3u l=0.13u
XN4a na4 code5 d4y vss sg13_lv_nmos w=0.3u l=0.13u
XN4b d4y code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN4c d4y code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP5a na5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; nand2
XP5b na5 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XN5a na5 code5 d5x vss sg13_lv_nmos w=0.3u l=0.13u
XN5b d5x code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP6a na6 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; nand3
XP6b na6 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XP6c na6 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XN6a na6 code5 d6x vss sg13_lv_nmos w=0.3u l=0.13u
XN6b d6x code4 d6y vss sg13_lv_nmos w=0.3u l=0.13u
XN6c d6y code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPa0 a0 na0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; true outputs
XNa0 a0 na0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPa1 a1 na1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNa1 a1 na1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPa2 a2 na2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNa2 a2 na2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPa4 a4 na4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNa4 a4 na4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPa5 a5 na5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNa5 a5 na5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPa6 a6 na6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNa6 a6 na6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPc0 ncode0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; fine bit complements
XNc0 ncode0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPc1 ncode1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNc1 ncode1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPc2 ncode2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNc2 ncode2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* input stage
XN0 n0 in vss vss sg13_lv_nmos w=0.6u l=0.13u ; small input load
XP0 n0 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n0 n0 vss 1f ; short route

* Every loaded node is followed by an unloaded inverter, so its slow edge does not change
* the step of the next loads. The two loaded nodes of a module are three stages apart, so
* one rises while the other falls and the steps match for both strobe edges.

* fine module, ceil(c/2) unit loads on n1 and floor(c/2) on n4 for a fine code c,
* so each fine step adds exactly one unit
XN1 n1 n0 vss vss sg13_lv_nmos w=0.6u l=0.13u ; one size for every stage
XP1 n1 n0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs1a n1 code0 t1a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs1a n1 ncode0 t1a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc1a vss t1a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc1a vdd t1a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs1b n1 code1 t1b vss sg13_lv_nmos w=0.3u l=0.13u
XPs1b n1 ncode1 t1b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc1b vss t1b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc1b vdd t1b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs1c n1 code2 t1c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs1c n1 ncode2 t1c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc1c vss t1c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc1c vdd t1c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n1 n1 vss 2f ; route along four load cells
XN2 n2 n1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; isolation stage
XP2 n2 n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n2 n2 vss 1f
XN3 n3 n2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP3 n3 n2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n3 n3 vss 1f
XN4 n4 n3 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP4 n4 n3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs4b n4 code1 t4b vss sg13_lv_nmos w=0.3u l=0.13u
XPs4b n4 ncode1 t4b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc4b vss t4b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc4b vdd t4b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs4c n4 code2 t4c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs4c n4 ncode2 t4c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc4c vss t4c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc4c vdd t4c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n4 n4 vss 2f
XN5 n5 n4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP5 n5 n4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n5 n5 vss 1f

* coarse module 0, eight unit loads
XN6 n6 n5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP6 n6 n5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs6 n6 a0 t6 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs6 n6 na0 t6 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc6 vss t6 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc6 vdd t6 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n6 n6 vss 2f
XN7 n7 n6 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP7 n7 n6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n7 n7 vss 1f
XN8 n8 n7 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP8 n8 n7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n8 n8 vss 1f
XN9 n9 n8 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP9 n9 n8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs9 n9 a0 t9 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs9 n9 na0 t9 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc9 vss t9 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc9 vdd t9 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n9 n9 vss 2f
XN10 n10 n9 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP10 n10 n9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n10 n10 vss 1f

* coarse module 1, eight unit loads
XN11 n11 n10 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP11 n11 n10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs11 n11 a1 t11 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs11 n11 na1 t11 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc11 vss t11 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc11 vdd t11 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n11 n11 vss 2f
XN12 n12 n11 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP12 n12 n11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n12 n12 vss 1f
XN13 n13 n12 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP13 n13 n12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n13 n13 vss 1f
XN14 n14 n13 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP14 n14 n13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs14 n14 a1 t14 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs14 n14 na1 t14 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc14 vss t14 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc14 vdd t14 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n14 n14 vss 2f
XN15 n15 n14 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP15 n15 n14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n15 n15 vss 1f

* coarse module 2, eight unit loads
XN16 n16 n15 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP16 n16 n15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs16 n16 a2 t16 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs16 n16 na2 t16 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc16 vss t16 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc16 vdd t16 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n16 n16 vss 2f
XN17 n17 n16 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP17 n17 n16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n17 n17 vss 1f
XN18 n18 n17 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP18 n18 n17 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n18 n18 vss 1f
XN19 n19 n18 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP19 n19 n18 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs19 n19 a2 t19 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs19 n19 na2 t19 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc19 vss t19 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc19 vdd t19 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n19 n19 vss 2f
XN20 n20 n19 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP20 n20 n19 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n20 n20 vss 1f

* coarse module 3, eight unit loads
XN21 n21 n20 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP21 n21 n20 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs21 n21 code5 t21 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs21 n21 na3 t21 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc21 vss t21 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc21 vdd t21 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n21 n21 vss 2f
XN22 n22 n21 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP22 n22 n21 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n22 n22 vss 1f
XN23 n23 n22 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP23 n23 n22 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n23 n23 vss 1f
XN24 n24 n23 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP24 n24 n23 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs24 n24 code5 t24 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs24 n24 na3 t24 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc24 vss t24 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc24 vdd t24 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n24 n24 vss 2f
XN25 n25 n24 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP25 n25 n24 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n25 n25 vss 1f

* coarse module 4, eight unit loads
XN26 n26 n25 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP26 n26 n25 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs26 n26 a4 t26 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs26 n26 na4 t26 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc26 vss t26 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc26 vdd t26 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n26 n26 vss 2f
XN27 n27 n26 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP27 n27 n26 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n27 n27 vss 1f
XN28 n28 n27 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP28 n28 n27 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n28 n28 vss 1f
XN29 n29 n28 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP29 n29 n28 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs29 n29 a4 t29 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs29 n29 na4 t29 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc29 vss t29 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc29 vdd t29 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n29 n29 vss 2f
XN30 n30 n29 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP30 n30 n29 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n30 n30 vss 1f

* coarse module 5, eight unit loads
XN31 n31 n30 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP31 n31 n30 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs31 n31 a5 t31 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs31 n31 na5 t31 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc31 vss t31 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc31 vdd t31 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n31 n31 vss 2f
XN32 n32 n31 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP32 n32 n31 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n32 n32 vss 1f
XN33 n33 n32 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP33 n33 n32 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n33 n33 vss 1f
XN34 n34 n33 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP34 n34 n33 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs34 n34 a5 t34 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs34 n34 na5 t34 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc34 vss t34 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc34 vdd t34 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n34 n34 vss 2f
XN35 n35 n34 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP35 n35 n34 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n35 n35 vss 1f

* coarse module 6, eight unit loads
XN36 n36 n35 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP36 n36 n35 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs36 n36 a6 t36 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs36 n36 na6 t36 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc36 vss t36 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc36 vdd t36 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n36 n36 vss 2f
XN37 n37 n36 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP37 n37 n36 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n37 n37 vss 1f
XN38 n38 n37 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP38 n38 n37 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n38 n38 vss 1f
XN39 n39 n38 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP39 n39 n38 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs39 n39 a6 t39 vss sg13_lv_nmos w=0.3u l=0.13u m=4
XPs39 n39 na6 t39 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XNc39 vss t39 vss vss sg13_lv_nmos w=0.58u l=0.3u m=4
XPc39 vdd t39 vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=4
cw_n39 n39 vss 2f
XN40 n40 n39 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP40 n40 n39 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n40 n40 vss 1f

* restore the input polarity
XN41 n41 n40 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP41 n41 n40 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n41 n41 vss 1f

* complementary outputs
XNya ya n41 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPya ya n41 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNyb yb vdd n41 vss sg13_lv_nmos w=0.6u l=0.13u ; always-on pass gate, matches the inverter beside it
XPyb yb vss n41 vdd sg13_lv_pmos w=1.2u l=0.13u
XNxa yb ya vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak cross-coupled pair aligns ya and yb
XPxa yb ya vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNxb ya yb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPxb ya yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
cw_ya ya vss 1f
cw_yb yb vss 1f
XNo out ya vss vss sg13_lv_nmos w=1.2u l=0.13u ; drives the strobe buffer beside it
XPo out ya vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XNob outb yb vss vss sg13_lv_nmos w=1.2u l=0.13u
XPob outb yb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
.ends
