* 6-bit strobe delay line with switched MOS-gate loads
.subckt strobe_delay in code5 code4 code3 code2 code1 code0 out outb vdd vss

* coarse decode, a<r> is high when code[5:3] > r
* Every gate has about the drive of the 0.6/1.2 inverter after it, so a<r> and the delayed fine
* bits change together and a boundary step does not switch a module's groups on or off for long.
XP0a d0x code5 vdd vdd sg13_lv_pmos w=3u l=0.13u ; nor3
XP0b d0y code4 d0x vdd sg13_lv_pmos w=3u l=0.13u
XP0c na0 code3 d0y vdd sg13_lv_pmos w=3u l=0.13u
XN0a na0 code5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XN0b na0 code4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XN0c na0 code3 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP1a d1x code5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; nor2
XP1b na1 code4 d1x vdd sg13_lv_pmos w=2.4u l=0.13u
XN1a na1 code5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XN1b na1 code4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP2a d2x code5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; aoi21
XP2b na2 code4 d2x vdd sg13_lv_pmos w=2.4u l=0.13u
XP2c na2 code3 d2x vdd sg13_lv_pmos w=2.4u l=0.13u
XN2a na2 code5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XN2b na2 code4 d2y vss sg13_lv_nmos w=1.2u l=0.13u
XN2c d2y code3 vss vss sg13_lv_nmos w=1.2u l=0.13u
XP3a na3 code5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; inv
XN3a na3 code5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP4a na4 code5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; oai21
XP4b d4x code4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XP4c na4 code3 d4x vdd sg13_lv_pmos w=2.4u l=0.13u
XN4a na4 code5 d4y vss sg13_lv_nmos w=1.2u l=0.13u
XN4b d4y code4 vss vss sg13_lv_nmos w=1.2u l=0.13u
XN4c d4y code3 vss vss sg13_lv_nmos w=1.2u l=0.13u
XP5a na5 code5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; nand2
XP5b na5 code4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XN5a na5 code5 d5x vss sg13_lv_nmos w=1.2u l=0.13u
XN5b d5x code4 vss vss sg13_lv_nmos w=1.2u l=0.13u
XP6a na6 code5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; nand3
XP6b na6 code4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XP6c na6 code3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XN6a na6 code5 d6x vss sg13_lv_nmos w=1.8u l=0.13u
XN6b d6x code4 d6y vss sg13_lv_nmos w=1.8u l=0.13u
XN6c d6y code3 vss vss sg13_lv_nmos w=1.8u l=0.13u
XPa0 a0 na0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; true outputs, each into seven gates
XNa0 a0 na0 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPa1 a1 na1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNa1 a1 na1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPa2 a2 na2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNa2 a2 na2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPa4 a4 na4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNa4 a4 na4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPa5 a5 na5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNa5 a5 na5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPa6 a6 na6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNa6 a6 na6 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPc0 ncode0 code0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; fine bit complements
XNc0 ncode0 code0 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPc1 ncode1 code1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNc1 ncode1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPc2 ncode2 code2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNc2 ncode2 code2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPa3 a3 na3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; two gates from the pins like the other a<r>
XNa3 a3 na3 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPd0 cd0 ncode0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; fine bits delayed to match a<r>
XNd0 cd0 ncode0 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPd1 cd1 ncode1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNd1 cd1 ncode1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XPd2 cd2 ncode2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNd2 cd2 ncode2 vss vss sg13_lv_nmos w=0.6u l=0.13u

* module enables, s<k>_<j> is high when code[5:3] > k, or when code[5:3] = k and fine bit j is set
XPe0_0a e0_0x a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 0, nor2
XPe0_0b ns0_0 cd0 e0_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe0_0a ns0_0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe0_0b ns0_0 cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf0_0 s0_0 ns0_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf0_0 s0_0 ns0_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe0_1a e0_1x a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe0_1b ns0_1 cd1 e0_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe0_1a ns0_1 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe0_1b ns0_1 cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf0_1 s0_1 ns0_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf0_1 s0_1 ns0_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe0_2a e0_2x a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe0_2b ns0_2 cd2 e0_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe0_2a ns0_2 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe0_2b ns0_2 cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf0_2 s0_2 ns0_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf0_2 s0_2 ns0_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe1_0c e1_0x a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 1, aoi21
XPe1_0a ns1_0 a0 e1_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe1_0b ns1_0 cd0 e1_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe1_0c ns1_0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe1_0a ns1_0 a0 e1_0y vss sg13_lv_nmos w=0.3u l=0.13u
XNe1_0b e1_0y cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf1_0 s1_0 ns1_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf1_0 s1_0 ns1_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe1_1c e1_1x a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe1_1a ns1_1 a0 e1_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe1_1b ns1_1 cd1 e1_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe1_1c ns1_1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe1_1a ns1_1 a0 e1_1y vss sg13_lv_nmos w=0.3u l=0.13u
XNe1_1b e1_1y cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf1_1 s1_1 ns1_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf1_1 s1_1 ns1_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe1_2c e1_2x a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe1_2a ns1_2 a0 e1_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe1_2b ns1_2 cd2 e1_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe1_2c ns1_2 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe1_2a ns1_2 a0 e1_2y vss sg13_lv_nmos w=0.3u l=0.13u
XNe1_2b e1_2y cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf1_2 s1_2 ns1_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf1_2 s1_2 ns1_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe2_0c e2_0x a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 2, aoi21
XPe2_0a ns2_0 a1 e2_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe2_0b ns2_0 cd0 e2_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe2_0c ns2_0 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe2_0a ns2_0 a1 e2_0y vss sg13_lv_nmos w=0.3u l=0.13u
XNe2_0b e2_0y cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf2_0 s2_0 ns2_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf2_0 s2_0 ns2_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe2_1c e2_1x a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe2_1a ns2_1 a1 e2_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe2_1b ns2_1 cd1 e2_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe2_1c ns2_1 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe2_1a ns2_1 a1 e2_1y vss sg13_lv_nmos w=0.3u l=0.13u
XNe2_1b e2_1y cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf2_1 s2_1 ns2_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf2_1 s2_1 ns2_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe2_2c e2_2x a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe2_2a ns2_2 a1 e2_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe2_2b ns2_2 cd2 e2_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe2_2c ns2_2 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe2_2a ns2_2 a1 e2_2y vss sg13_lv_nmos w=0.3u l=0.13u
XNe2_2b e2_2y cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf2_2 s2_2 ns2_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf2_2 s2_2 ns2_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe3_0c e3_0x a3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 3, aoi21
XPe3_0a ns3_0 a2 e3_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe3_0b ns3_0 cd0 e3_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe3_0c ns3_0 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe3_0a ns3_0 a2 e3_0y vss sg13_lv_nmos w=0.3u l=0.13u
XNe3_0b e3_0y cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf3_0 s3_0 ns3_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf3_0 s3_0 ns3_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe3_1c e3_1x a3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe3_1a ns3_1 a2 e3_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe3_1b ns3_1 cd1 e3_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe3_1c ns3_1 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe3_1a ns3_1 a2 e3_1y vss sg13_lv_nmos w=0.3u l=0.13u
XNe3_1b e3_1y cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf3_1 s3_1 ns3_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf3_1 s3_1 ns3_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe3_2c e3_2x a3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe3_2a ns3_2 a2 e3_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe3_2b ns3_2 cd2 e3_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe3_2c ns3_2 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe3_2a ns3_2 a2 e3_2y vss sg13_lv_nmos w=0.3u l=0.13u
XNe3_2b e3_2y cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf3_2 s3_2 ns3_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf3_2 s3_2 ns3_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe4_0c e4_0x a4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 4, aoi21
XPe4_0a ns4_0 a3 e4_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe4_0b ns4_0 cd0 e4_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe4_0c ns4_0 a4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe4_0a ns4_0 a3 e4_0y vss sg13_lv_nmos w=0.3u l=0.13u
XNe4_0b e4_0y cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf4_0 s4_0 ns4_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf4_0 s4_0 ns4_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe4_1c e4_1x a4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe4_1a ns4_1 a3 e4_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe4_1b ns4_1 cd1 e4_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe4_1c ns4_1 a4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe4_1a ns4_1 a3 e4_1y vss sg13_lv_nmos w=0.3u l=0.13u
XNe4_1b e4_1y cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf4_1 s4_1 ns4_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf4_1 s4_1 ns4_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe4_2c e4_2x a4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe4_2a ns4_2 a3 e4_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe4_2b ns4_2 cd2 e4_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe4_2c ns4_2 a4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe4_2a ns4_2 a3 e4_2y vss sg13_lv_nmos w=0.3u l=0.13u
XNe4_2b e4_2y cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf4_2 s4_2 ns4_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf4_2 s4_2 ns4_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe5_0c e5_0x a5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 5, aoi21
XPe5_0a ns5_0 a4 e5_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe5_0b ns5_0 cd0 e5_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe5_0c ns5_0 a5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe5_0a ns5_0 a4 e5_0y vss sg13_lv_nmos w=0.3u l=0.13u
XNe5_0b e5_0y cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf5_0 s5_0 ns5_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf5_0 s5_0 ns5_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe5_1c e5_1x a5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe5_1a ns5_1 a4 e5_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe5_1b ns5_1 cd1 e5_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe5_1c ns5_1 a5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe5_1a ns5_1 a4 e5_1y vss sg13_lv_nmos w=0.3u l=0.13u
XNe5_1b e5_1y cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf5_1 s5_1 ns5_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf5_1 s5_1 ns5_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe5_2c e5_2x a5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe5_2a ns5_2 a4 e5_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe5_2b ns5_2 cd2 e5_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe5_2c ns5_2 a5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe5_2a ns5_2 a4 e5_2y vss sg13_lv_nmos w=0.3u l=0.13u
XNe5_2b e5_2y cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf5_2 s5_2 ns5_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf5_2 s5_2 ns5_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe6_0c e6_0x a6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 6, aoi21
XPe6_0a ns6_0 a5 e6_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe6_0b ns6_0 cd0 e6_0x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe6_0c ns6_0 a6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe6_0a ns6_0 a5 e6_0y vss sg13_lv_nmos w=0.3u l=0.13u
XNe6_0b e6_0y cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf6_0 s6_0 ns6_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf6_0 s6_0 ns6_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe6_1c e6_1x a6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe6_1a ns6_1 a5 e6_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe6_1b ns6_1 cd1 e6_1x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe6_1c ns6_1 a6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe6_1a ns6_1 a5 e6_1y vss sg13_lv_nmos w=0.3u l=0.13u
XNe6_1b e6_1y cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf6_1 s6_1 ns6_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf6_1 s6_1 ns6_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe6_2c e6_2x a6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe6_2a ns6_2 a5 e6_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XPe6_2b ns6_2 cd2 e6_2x vdd sg13_lv_pmos w=0.3u l=0.13u
XNe6_2c ns6_2 a6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNe6_2a ns6_2 a5 e6_2y vss sg13_lv_nmos w=0.3u l=0.13u
XNe6_2b e6_2y cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf6_2 s6_2 ns6_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf6_2 s6_2 ns6_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe7_0a ns7_0 a6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; module 7, nand2
XPe7_0b ns7_0 cd0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNe7_0a ns7_0 a6 e7_0x vss sg13_lv_nmos w=0.3u l=0.13u
XNe7_0b e7_0x cd0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf7_0 s7_0 ns7_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf7_0 s7_0 ns7_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe7_1a ns7_1 a6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe7_1b ns7_1 cd1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNe7_1a ns7_1 a6 e7_1x vss sg13_lv_nmos w=0.3u l=0.13u
XNe7_1b e7_1x cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf7_1 s7_1 ns7_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf7_1 s7_1 ns7_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPe7_2a ns7_2 a6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPe7_2b ns7_2 cd2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNe7_2a ns7_2 a6 e7_2x vss sg13_lv_nmos w=0.3u l=0.13u
XNe7_2b e7_2x cd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPf7_2 s7_2 ns7_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNf7_2 s7_2 ns7_2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* input stage
XN0 n0 in vss vss sg13_lv_nmos w=0.6u l=0.13u ; small input load
XP0 n0 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n0 n0 vss 1f ; short route

* Every loaded node is followed by an unloaded inverter, so its slow edge does not change
* the step of the next loads. The two loaded nodes of a module are three stages apart, so
* one rises while the other falls and the steps match for both strobe edges.
*
* The code fills the modules in turn. Module k counts the fine bits while code[5:3] = k and keeps
* all its units once code[5:3] > k, so each code step adds or removes one unit in one module. An
* edge in flight never sees units taken off one module and put on another, which cut a strobe
* phase short enough to vanish at the slow corners.

* module 0, seven units, ceil(c/2) on n1 and floor(c/2) on n4 for a fine count c
XN1 n1 n0 vss vss sg13_lv_nmos w=0.6u l=0.13u ; one size for every stage
XP1 n1 n0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs1a n1 s0_0 t1a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs1a n1 ns0_0 t1a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc1a vss t1a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc1a vdd t1a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs1b n1 s0_1 t1b vss sg13_lv_nmos w=0.3u l=0.13u
XPs1b n1 ns0_1 t1b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc1b vss t1b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc1b vdd t1b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs1c n1 s0_2 t1c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs1c n1 ns0_2 t1c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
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
XNs4b n4 s0_1 t4b vss sg13_lv_nmos w=0.3u l=0.13u
XPs4b n4 ns0_1 t4b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc4b vss t4b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc4b vdd t4b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs4c n4 s0_2 t4c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs4c n4 ns0_2 t4c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc4c vss t4c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc4c vdd t4c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n4 n4 vss 2f
XN5 n5 n4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP5 n5 n4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n5 n5 vss 1f

* module 1, eight units, its base unit on the second node on a0
XN6 n6 n5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP6 n6 n5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs6a n6 s1_0 t6a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs6a n6 ns1_0 t6a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc6a vss t6a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc6a vdd t6a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs6b n6 s1_1 t6b vss sg13_lv_nmos w=0.3u l=0.13u
XPs6b n6 ns1_1 t6b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc6b vss t6b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc6b vdd t6b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs6c n6 s1_2 t6c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs6c n6 ns1_2 t6c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc6c vss t6c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc6c vdd t6c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n6 n6 vss 2f
XN7 n7 n6 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP7 n7 n6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n7 n7 vss 1f
XN8 n8 n7 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP8 n8 n7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n8 n8 vss 1f
XN9 n9 n8 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP9 n9 n8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs9a n9 a0 t9a vss sg13_lv_nmos w=0.3u l=0.13u
XPs9a n9 na0 t9a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc9a vss t9a vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc9a vdd t9a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs9b n9 s1_1 t9b vss sg13_lv_nmos w=0.3u l=0.13u
XPs9b n9 ns1_1 t9b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc9b vss t9b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc9b vdd t9b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs9c n9 s1_2 t9c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs9c n9 ns1_2 t9c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc9c vss t9c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc9c vdd t9c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n9 n9 vss 2f
XN10 n10 n9 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP10 n10 n9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n10 n10 vss 1f

* module 2, eight units, its base unit on the second node on a1
XN11 n11 n10 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP11 n11 n10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs11a n11 s2_0 t11a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs11a n11 ns2_0 t11a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc11a vss t11a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc11a vdd t11a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs11b n11 s2_1 t11b vss sg13_lv_nmos w=0.3u l=0.13u
XPs11b n11 ns2_1 t11b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc11b vss t11b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc11b vdd t11b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs11c n11 s2_2 t11c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs11c n11 ns2_2 t11c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc11c vss t11c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc11c vdd t11c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n11 n11 vss 2f
XN12 n12 n11 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP12 n12 n11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n12 n12 vss 1f
XN13 n13 n12 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP13 n13 n12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n13 n13 vss 1f
XN14 n14 n13 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP14 n14 n13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs14a n14 a1 t14a vss sg13_lv_nmos w=0.3u l=0.13u
XPs14a n14 na1 t14a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc14a vss t14a vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc14a vdd t14a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs14b n14 s2_1 t14b vss sg13_lv_nmos w=0.3u l=0.13u
XPs14b n14 ns2_1 t14b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc14b vss t14b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc14b vdd t14b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs14c n14 s2_2 t14c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs14c n14 ns2_2 t14c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc14c vss t14c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc14c vdd t14c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n14 n14 vss 2f
XN15 n15 n14 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP15 n15 n14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n15 n15 vss 1f

* module 3, eight units, its base unit on the second node on a2
XN16 n16 n15 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP16 n16 n15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs16a n16 s3_0 t16a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs16a n16 ns3_0 t16a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc16a vss t16a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc16a vdd t16a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs16b n16 s3_1 t16b vss sg13_lv_nmos w=0.3u l=0.13u
XPs16b n16 ns3_1 t16b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc16b vss t16b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc16b vdd t16b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs16c n16 s3_2 t16c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs16c n16 ns3_2 t16c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc16c vss t16c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc16c vdd t16c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n16 n16 vss 2f
XN17 n17 n16 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP17 n17 n16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n17 n17 vss 1f
XN18 n18 n17 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP18 n18 n17 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n18 n18 vss 1f
XN19 n19 n18 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP19 n19 n18 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs19a n19 a2 t19a vss sg13_lv_nmos w=0.3u l=0.13u
XPs19a n19 na2 t19a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc19a vss t19a vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc19a vdd t19a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs19b n19 s3_1 t19b vss sg13_lv_nmos w=0.3u l=0.13u
XPs19b n19 ns3_1 t19b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc19b vss t19b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc19b vdd t19b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs19c n19 s3_2 t19c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs19c n19 ns3_2 t19c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc19c vss t19c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc19c vdd t19c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n19 n19 vss 2f
XN20 n20 n19 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP20 n20 n19 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n20 n20 vss 1f

* module 4, eight units, its base unit on the second node on a3
XN21 n21 n20 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP21 n21 n20 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs21a n21 s4_0 t21a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs21a n21 ns4_0 t21a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc21a vss t21a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc21a vdd t21a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs21b n21 s4_1 t21b vss sg13_lv_nmos w=0.3u l=0.13u
XPs21b n21 ns4_1 t21b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc21b vss t21b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc21b vdd t21b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs21c n21 s4_2 t21c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs21c n21 ns4_2 t21c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc21c vss t21c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc21c vdd t21c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n21 n21 vss 2f
XN22 n22 n21 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP22 n22 n21 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n22 n22 vss 1f
XN23 n23 n22 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP23 n23 n22 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n23 n23 vss 1f
XN24 n24 n23 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP24 n24 n23 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs24a n24 a3 t24a vss sg13_lv_nmos w=0.3u l=0.13u
XPs24a n24 na3 t24a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc24a vss t24a vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc24a vdd t24a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs24b n24 s4_1 t24b vss sg13_lv_nmos w=0.3u l=0.13u
XPs24b n24 ns4_1 t24b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc24b vss t24b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc24b vdd t24b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs24c n24 s4_2 t24c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs24c n24 ns4_2 t24c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc24c vss t24c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc24c vdd t24c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n24 n24 vss 2f
XN25 n25 n24 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP25 n25 n24 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n25 n25 vss 1f

* module 5, eight units, its base unit on the second node on a4
XN26 n26 n25 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP26 n26 n25 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs26a n26 s5_0 t26a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs26a n26 ns5_0 t26a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc26a vss t26a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc26a vdd t26a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs26b n26 s5_1 t26b vss sg13_lv_nmos w=0.3u l=0.13u
XPs26b n26 ns5_1 t26b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc26b vss t26b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc26b vdd t26b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs26c n26 s5_2 t26c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs26c n26 ns5_2 t26c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc26c vss t26c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc26c vdd t26c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n26 n26 vss 2f
XN27 n27 n26 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP27 n27 n26 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n27 n27 vss 1f
XN28 n28 n27 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP28 n28 n27 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n28 n28 vss 1f
XN29 n29 n28 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP29 n29 n28 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs29a n29 a4 t29a vss sg13_lv_nmos w=0.3u l=0.13u
XPs29a n29 na4 t29a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc29a vss t29a vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc29a vdd t29a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs29b n29 s5_1 t29b vss sg13_lv_nmos w=0.3u l=0.13u
XPs29b n29 ns5_1 t29b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc29b vss t29b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc29b vdd t29b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs29c n29 s5_2 t29c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs29c n29 ns5_2 t29c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc29c vss t29c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc29c vdd t29c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n29 n29 vss 2f
XN30 n30 n29 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP30 n30 n29 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n30 n30 vss 1f

* module 6, eight units, its base unit on the second node on a5
XN31 n31 n30 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP31 n31 n30 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs31a n31 s6_0 t31a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs31a n31 ns6_0 t31a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc31a vss t31a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc31a vdd t31a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs31b n31 s6_1 t31b vss sg13_lv_nmos w=0.3u l=0.13u
XPs31b n31 ns6_1 t31b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc31b vss t31b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc31b vdd t31b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs31c n31 s6_2 t31c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs31c n31 ns6_2 t31c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc31c vss t31c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc31c vdd t31c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n31 n31 vss 2f
XN32 n32 n31 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP32 n32 n31 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n32 n32 vss 1f
XN33 n33 n32 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP33 n33 n32 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n33 n33 vss 1f
XN34 n34 n33 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP34 n34 n33 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs34a n34 a5 t34a vss sg13_lv_nmos w=0.3u l=0.13u
XPs34a n34 na5 t34a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc34a vss t34a vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc34a vdd t34a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs34b n34 s6_1 t34b vss sg13_lv_nmos w=0.3u l=0.13u
XPs34b n34 ns6_1 t34b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc34b vss t34b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc34b vdd t34b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs34c n34 s6_2 t34c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs34c n34 ns6_2 t34c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc34c vss t34c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc34c vdd t34c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n34 n34 vss 2f
XN35 n35 n34 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP35 n35 n34 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n35 n35 vss 1f

* module 7, eight units, its base unit on the second node on a6
XN36 n36 n35 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP36 n36 n35 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs36a n36 s7_0 t36a vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gate
XPs36a n36 ns7_0 t36a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc36a vss t36a vss vss sg13_lv_nmos w=0.58u l=0.3u ; gate loads, less charge below threshold at ss
XPc36a vdd t36a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs36b n36 s7_1 t36b vss sg13_lv_nmos w=0.3u l=0.13u
XPs36b n36 ns7_1 t36b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc36b vss t36b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc36b vdd t36b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs36c n36 s7_2 t36c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs36c n36 ns7_2 t36c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc36c vss t36c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc36c vdd t36c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
cw_n36 n36 vss 2f
XN37 n37 n36 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP37 n37 n36 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n37 n37 vss 1f
XN38 n38 n37 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP38 n38 n37 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_n38 n38 vss 1f
XN39 n39 n38 vss vss sg13_lv_nmos w=0.6u l=0.13u
XP39 n39 n38 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNs39a n39 a6 t39a vss sg13_lv_nmos w=0.3u l=0.13u
XPs39a n39 na6 t39a vdd sg13_lv_pmos w=0.3u l=0.13u
XNc39a vss t39a vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc39a vdd t39a vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs39b n39 s7_1 t39b vss sg13_lv_nmos w=0.3u l=0.13u
XPs39b n39 ns7_1 t39b vdd sg13_lv_pmos w=0.3u l=0.13u
XNc39b vss t39b vss vss sg13_lv_nmos w=0.58u l=0.3u
XPc39b vdd t39b vdd vdd sg13_lv_pmos w=0.58u l=0.3u
XNs39c n39 s7_2 t39c vss sg13_lv_nmos w=0.3u l=0.13u m=2
XPs39c n39 ns7_2 t39c vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XNc39c vss t39c vss vss sg13_lv_nmos w=0.58u l=0.3u m=2
XPc39c vdd t39c vdd vdd sg13_lv_pmos w=0.58u l=0.3u m=2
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
