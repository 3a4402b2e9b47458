* Strobe buffer, both phases, for the byte's slicer and flip-flop clocks
.subckt strobe_buf in inb out outb vdd vss

* route from the delay line beside it
cw_in in vss 3f
cw_inb inb vss 3f

* first stage
Xap a in vdd vdd sg13_lv_pmos w=13u l=0.13u ng=6 ; fanout 4 into the output stage, about 20 fF on the delay line
Xan a in vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; p/n 2.17 matches rise and fall
Xbp ab inb vdd vdd sg13_lv_pmos w=13u l=0.13u ng=6
Xbn ab inb vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* phase alignment, a against ab
Xxap ab a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; a tenth of the stage, pulls late edges in
Xxan ab a vss vss sg13_lv_nmos w=0.6u l=0.13u
Xxbp a ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xxbn a ab vss vss sg13_lv_nmos w=0.6u l=0.13u
cw_a a vss 2f
cw_ab ab vss 2f

* output stage, about 260 fF a phase
Xop out a vdd vdd sg13_lv_pmos w=52u l=0.13u ng=24 ; far-pin edge 47 ps at ss_cold, 54 ps at ss_hot
Xon out a vss vss sg13_lv_nmos w=24u l=0.13u ng=12
Xobp outb ab vdd vdd sg13_lv_pmos w=52u l=0.13u ng=24
Xobn outb ab vss vss sg13_lv_nmos w=24u l=0.13u ng=12
.ends
