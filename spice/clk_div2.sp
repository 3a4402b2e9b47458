* Static divide-by-2, q toggles on the rising clk edge
.subckt clk_div2 clk clkb rstb q qb vdd vss

* reset, active high copy
Xrp rst rstb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
Xrn rst rstb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* master, transparent while clk is low, takes not q
Xmip1 mp1 sq mhead vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
Xmip2 ma clk mp1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
Xmin2 ma clkb mn1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1
Xmin1 mn1 sq vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
Xmfp mab ma vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xmfn mab ma vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xmkp1 mkp1 mab mhead vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xmkp2 ma clkb mkp1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xmkn2 ma clk mkn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmkn1 mkn1 mab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, transparent while clk is high
* Both slave nodes are written at once from the two master nodes, so that q
* and qb switch together instead of one inverter apart.
Xsbp1 sbp1 ma vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xsbp2 sb clkb sbp1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xsbn2 sb clk sbn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xsbn1 sbn1 ma vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xsqp1 sqp1 mab vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xsqp2 sq clkb sqp1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xsqn2 sq clk sqn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xsqn1 sqn1 mab vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* slave keepers, on while clk is low
Xkbp1 kbp1 sq vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xkbp2 sb clk kbp1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xkbn2 sb clkb kbn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xkbn1 kbn1 sq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xkqp1 kqp1 sb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xkqp2 sq clk kqp1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xkqn2 sq clkb kqn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xkqn1 kqn1 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Reset clears the master, which turns off every slave device that could fight
* the set and clear below, so the fast slave paths need no reset stack. With
* the master cleared, releasing rstb while clk is high cannot toggle q at once.
Xmhead mhead rst vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1
Xsetb sb rstb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
Xclrq sq rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xclrm ma rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* outputs, four muxes, a clock buffer and route
Xqp q sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xqn q sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xqbp qb sq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xqbn qb sq vss vss sg13_lv_nmos w=2u l=0.13u ng=1

cw_sq sq vss 1f
cw_ma ma vss 1f
.ends
