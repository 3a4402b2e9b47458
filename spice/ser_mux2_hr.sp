* 1 GHz half-rate mux, d0 out while clk is low, d1 (retimed) while clk is high
.subckt ser_mux2_hr d0 d1 clk clkb y vdd vss

* d1 latch, transparent while clk is low
Xlip1 lp1 d1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
Xlip2 lb clk lp1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
Xlin2 lb clkb ln1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1
Xlin1 ln1 d1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
Xlfp d1r lb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xlfn d1r lb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xlkp1 lkp1 d1r vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xlkp2 lb clkb lkp1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xlkn2 lb clk lkn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xlkn1 lkn1 d1r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* d0 branch, on while clk is low
Xap1 ap1 d0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xap2 m clk ap1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xan2 m clkb an1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xan1 an1 d0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* d1r branch, mirror of d0
Xbp1 bp1 d1r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xbp2 m clkb bp1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xbn2 m clk bn1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xbn1 bn1 d1r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* output, pre-driver input and route
* NMOS a little wide for the rise and fall at y to match
Xop y m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xon y m vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2

cw_d1r d1r vss 1f
cw_m m vss 1f
.ends
