Sigla ser_mux2_hr, output order and duty-cycle distortion at 1 GHz

vck ckp 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rck ckp clk1g 50
vckb ckbp 0 pulse({vdd} 0 0.48n 40p 40p 460p 1n)
rckb ckbp clk1g_b 50
vclk vdd_clk 0 {vdd}
vsup vdd 0 {vdd}

Xbuf clk1g clk1g_b ckbuf ckbuf_b vdd_clk 0 clk_buf
cw_ckbuf ckbuf 0 40f
cw_ckbuf_b ckbuf_b 0 40f

* words launched 250 ps after each rising ckbuf edge, as from the 4:2 stage
vd0 d0src 0 pwl(0 {vdd} 2820p {vdd} 2880p 0 4820p 0 4880p {vdd} 5820p {vdd} 5880p 0 6820p 0 6880p {vdd} 7820p {vdd} 7880p 0 8820p 0 8880p {vdd} 10820p {vdd} 10880p 0 12820p 0 12880p {vdd} 13820p {vdd} 13880p 0 14820p 0 14880p {vdd} 15820p {vdd} 15880p 0)
rd0 d0src d0 50
vd1 d1src 0 pwl(0 0 1820p 0 1880p {vdd} 3820p {vdd} 3880p 0 4820p 0 4880p {vdd} 6820p {vdd} 6880p 0 9820p 0 9880p {vdd} 11820p {vdd} 11880p 0 12820p 0 12880p {vdd} 14820p {vdd} 14880p 0)
rd1 d1src d1 50

Xmux d0 d1 ckbuf ckbuf_b y vdd 0 ser_mux2_hr

* pre-driver input and route
cy y 0 15f

.control
tran 5p 18n
wrdata ser_mux2_hr.txt v(y) v(ckbuf)
let supply = -i(vsup)
meas tran charge integ supply from=1.5n to=16.5n
.endc
.end
