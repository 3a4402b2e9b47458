Sigla tx_serial8, PRBS7 through the 8:1 serialiser at 2 Gb/s

* 1 GHz phases from 50 ohm sources
vck ckp 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rck ckp clk1g 50
vckb ckbp 0 pulse({vdd} 0 0.48n 40p 40p 460p 1n)
rckb ckbp clk1g_b 50
vrst rstb 0 pwl(0 0 2.15n 0 2.25n {vdd})

* own supplies, so that the serialiser charge is read alone
vser vdd_ser 0 {vdd}
vlogic vdd_logic 0 {vdd}
vstrobe vdd_strobe 0 {vdd}

Xser q0 q1 q2 q3 q4 q5 q6 q7 clk1g clk1g_b rstb y clk250 ckbuf ckbuf_b vdd_ser 0 tx_serial8

* pre-driver input and route
cy y 0 15f

* strobe pair muxes on the same clock, inputs tied
Xstrobe_p vdd_strobe 0 ckbuf ckbuf_b strobe_p vdd_strobe 0 ser_mux2_hr
Xstrobe_n 0 vdd_strobe ckbuf ckbuf_b strobe_n vdd_strobe 0 ser_mux2_hr
cstrobe_p strobe_p 0 15f
cstrobe_n strobe_n 0 15f
cw_ckbuf ckbuf 0 20f
cw_ckbuf_b ckbuf_b 0 20f

* flip-flops standing for the 16:8 stage, launching on clk250
Xff0 q0 qn0 clk250 d0 rstb vdd_logic 0 sg13g2_dfrbp_1
rd0 dsrc0 d0 50
Xff1 q1 qn1 clk250 d1 rstb vdd_logic 0 sg13g2_dfrbp_1
rd1 dsrc1 d1 50
Xff2 q2 qn2 clk250 d2 rstb vdd_logic 0 sg13g2_dfrbp_1
rd2 dsrc2 d2 50
Xff3 q3 qn3 clk250 d3 rstb vdd_logic 0 sg13g2_dfrbp_1
rd3 dsrc3 d3 50
Xff4 q4 qn4 clk250 d4 rstb vdd_logic 0 sg13g2_dfrbp_1
rd4 dsrc4 d4 50
Xff5 q5 qn5 clk250 d5 rstb vdd_logic 0 sg13g2_dfrbp_1
rd5 dsrc5 d5 50
Xff6 q6 qn6 clk250 d6 rstb vdd_logic 0 sg13g2_dfrbp_1
rd6 dsrc6 d6 50
Xff7 q7 qn7 clk250 d7 rstb vdd_logic 0 sg13g2_dfrbp_1
rd7 dsrc7 d7 50

* PRBS7 words, bit k of word w is sent as bit 8w + k
vd0 dsrc0 0 pwl(0 0 12475p 0 12525p {vdd} 16475p {vdd} 16525p 0 20475p 0 20525p {vdd} 24475p {vdd} 24525p 0 36475p 0 36525p {vdd} 52475p {vdd} 52525p 0 60475p 0 60525p {vdd} 64475p {vdd} 64525p 0 76475p 0 76525p {vdd} 80475p {vdd} 80525p 0)
vd1 dsrc1 0 pwl(0 0 12475p 0 12525p {vdd} 16475p {vdd} 16525p 0 20475p 0 20525p {vdd} 28475p {vdd} 28525p 0 36475p 0 36525p {vdd} 48475p {vdd} 48525p 0 52475p 0 52525p {vdd} 56475p {vdd} 56525p 0 60475p 0 60525p {vdd} 64475p {vdd} 64525p 0 72475p 0 72525p {vdd})
vd2 dsrc2 0 pwl(0 0 8475p 0 8525p {vdd} 28475p {vdd} 28525p 0 32475p 0 32525p {vdd} 36475p {vdd} 36525p 0 52475p 0 52525p {vdd} 64475p {vdd} 64525p 0 76475p 0 76525p {vdd} 80475p {vdd} 80525p 0)
vd3 dsrc3 0 pwl(0 0 12475p 0 12525p {vdd} 16475p {vdd} 16525p 0 24475p 0 24525p {vdd} 28475p {vdd} 28525p 0 36475p 0 36525p {vdd} 44475p {vdd} 44525p 0 48475p 0 48525p {vdd} 56475p {vdd} 56525p 0 60475p 0 60525p {vdd} 64475p {vdd} 64525p 0 68475p 0 68525p {vdd} 76475p {vdd} 76525p 0 80475p 0 80525p {vdd})
vd4 dsrc4 0 pwl(0 0 4475p 0 4525p {vdd} 12475p {vdd} 12525p 0 16475p 0 16525p {vdd} 32475p {vdd} 32525p 0 36475p 0 36525p {vdd} 44475p {vdd} 44525p 0 56475p 0 56525p {vdd} 64475p {vdd} 64525p 0 68475p 0 68525p {vdd} 72475p {vdd} 72525p 0 80475p 0 80525p {vdd})
vd5 dsrc5 0 pwl(0 0 4475p 0 4525p {vdd} 8475p {vdd} 8525p 0 16475p 0 16525p {vdd} 20475p {vdd} 20525p 0 24475p 0 24525p {vdd} 36475p {vdd} 36525p 0 40475p 0 40525p {vdd} 52475p {vdd} 52525p 0 60475p 0 60525p {vdd} 68475p {vdd} 68525p 0 76475p 0 76525p {vdd} 80475p {vdd} 80525p 0)
vd6 dsrc6 0 pwl(0 {vdd} 4475p {vdd} 4525p 0 12475p 0 12525p {vdd} 16475p {vdd} 16525p 0 20475p 0 20525p {vdd} 24475p {vdd} 24525p 0 28475p 0 28525p {vdd} 32475p {vdd} 32525p 0 36475p 0 36525p {vdd} 64475p {vdd} 64525p 0)
vd7 dsrc7 0 pwl(0 0 24475p 0 24525p {vdd} 28475p {vdd} 28525p 0 48475p 0 48525p {vdd} 56475p {vdd} 56525p 0 72475p 0 72525p {vdd} 76475p {vdd} 76525p 0 80475p 0 80525p {vdd})

.control
option reltol=2e-3
tran 50p 90.6n
meas tran vdd_v avg v(vdd_ser) from=10.5n to=90.5n
let supply = -i(vser)
meas tran charge_c integ supply from=10.5n to=90.5n
let energy_bits = 160
print energy_bits
wrdata serialiser.txt v(y) v(clk250) v(ckbuf)
.endc
.end
