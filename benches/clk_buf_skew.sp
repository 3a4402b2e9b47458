Sigla clk_buf, delay and skew with the lane's clock load

vck ckp 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rck ckp clk1g 50
vckb ckbp 0 pulse({vdd} 0 0.48n 40p 40p 460p 1n)
rckb ckbp clk1g_b 50
vsup vdd 0 {vdd}

Xbuf clk1g clk1g_b ckbuf ckbuf_b vdd 0 clk_buf

* one DQ mux, two strobe muxes, first divider, route
Xdq 0 vdd ckbuf ckbuf_b ydq vdd 0 ser_mux2_hr
Xstrobe_p vdd 0 ckbuf ckbuf_b yp vdd 0 ser_mux2_hr
Xstrobe_n 0 vdd ckbuf ckbuf_b yn vdd 0 ser_mux2_hr
Xdiv ckbuf ckbuf_b vdd c500 c500b vdd 0 clk_div2
cdq ydq 0 15f
cp yp 0 15f
cn yn 0 15f
cdiv c500 0 15f
cdivb c500b 0 15f
cw_ckbuf ckbuf 0 20f
cw_ckbuf_b ckbuf_b 0 20f

.control
tran 5p 4.2n
let half = 0.5*v(vdd)[10]
let low = 0.2*v(vdd)[10]
let high = 0.8*v(vdd)[10]
meas tran rise_delay trig v(clk1g) val=$&half rise=3 targ v(ckbuf) val=$&half rise=3
meas tran fall_delay trig v(clk1g) val=$&half fall=3 targ v(ckbuf) val=$&half fall=3
meas tran skew_rise trig v(ckbuf) val=$&half rise=3 targ v(ckbuf_b) val=$&half fall=3
meas tran skew_fall trig v(ckbuf) val=$&half fall=3 targ v(ckbuf_b) val=$&half rise=3
meas tran high_time trig v(ckbuf) val=$&half rise=3 targ v(ckbuf) val=$&half fall=3
meas tran edge_time trig v(ckbuf) val=$&low rise=3 targ v(ckbuf) val=$&high rise=3
let supply = -i(vsup)
meas tran charge integ supply from=2.5n to=3.5n
.endc
.end
