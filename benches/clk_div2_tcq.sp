Sigla clk_div2, clock to output and reset release while the clock is high

vck ckp 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rck ckp clk1g 50
vckb ckbp 0 pulse({vdd} 0 0.48n 40p 40p 460p 1n)
rckb ckbp clk1g_b 50
vrst rstb 0 pwl(0 0 2.7n 0 2.8n {vdd})
vclk vdd_clk 0 {vdd}
vsup vdd 0 {vdd}

Xbuf clk1g clk1g_b ckbuf ckbuf_b vdd_clk 0 clk_buf
Xdiv ckbuf ckbuf_b rstb q qb vdd 0 clk_div2

* next divider and the two 4:2 muxes, route
Xnext q qb rstb q2 q2b vdd_clk 0 clk_div2
Xmux_a 0 vdd q qb ya vdd_clk 0 ser_mux2
Xmux_b vdd 0 q qb yb vdd_clk 0 ser_mux2
cw_q q 0 6f
cw_qb qb 0 6f
cw_ckbuf ckbuf 0 20f
cw_ckbuf_b ckbuf_b 0 20f

.control
tran 5p 6.2n
let half = 0.5*v(vdd)[10]
meas tran reset_q max v(q) from=0.5n to=2.7n
meas tran first_rise when v(q)=$&half rise=1
meas tran tcq_rise trig v(ckbuf) val=$&half rise=6 targ v(q) val=$&half rise=2
meas tran tcq_fall trig v(ckbuf) val=$&half rise=5 targ v(q) val=$&half fall=1
meas tran skew_rise trig v(q) val=$&half rise=2 targ v(qb) val=$&half fall=2
meas tran skew_fall trig v(q) val=$&half fall=1 targ v(qb) val=$&half rise=1
.endc
.end
