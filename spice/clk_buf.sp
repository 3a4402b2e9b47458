* Complementary 1 GHz clock buffer
.subckt clk_buf in inb out outb vdd vss

* first stage
Xap a in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xan a in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xbp ab inb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xbn ab inb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* skew trim, a against ab
Xxap ab a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
Xxan ab a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
Xxbp a ab vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
Xxbn a ab vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* output stage, three half-rate muxes, a divider and route
Xop out a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
Xon out a vss vss sg13_lv_nmos w=6u l=0.13u ng=3
Xobp outb ab vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
Xobn outb ab vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* skew trim, out against outb
Xyap outb out vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Xyan outb out vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
Xybp out outb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Xybn out outb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1

cw_a a vss 1f
cw_ab ab vss 1f
.ends
