Sigla ser_mux2, output order and clock to output at 500 MHz

vck ckp 0 pulse(0 {vdd} 0.48n 40p 40p 960p 2n)
rck ckp clk 50
vckb ckbp 0 pulse({vdd} 0 0.48n 40p 40p 960p 2n)
rckb ckbp clkb 50
vsup vdd 0 {vdd}

* words launched 150 ps after each rising clk edge, as from the previous stage
vd0 d0src 0 pwl(0 {vdd} 4620p {vdd} 4680p 0 8620p 0 8680p {vdd} 10620p {vdd} 10680p 0 12620p 0 12680p {vdd} 14620p {vdd} 14680p 0 16620p 0 16680p {vdd} 20620p {vdd} 20680p 0 24620p 0 24680p {vdd} 26620p {vdd} 26680p 0 28620p 0 28680p {vdd} 30620p {vdd} 30680p 0)
rd0 d0src d0 50
vd1 d1src 0 pwl(0 0 2620p 0 2680p {vdd} 6620p {vdd} 6680p 0 8620p 0 8680p {vdd} 12620p {vdd} 12680p 0 18620p 0 18680p {vdd} 22620p {vdd} 22680p 0 24620p 0 24680p {vdd} 28620p {vdd} 28680p 0)
rd1 d1src d1 50

Xmux d0 d1 clk clkb y vdd 0 ser_mux2

* half-rate mux data input, held transparent, and route
Xnext y 0 0 vdd ynext vdd 0 ser_mux2_hr
cw_y y 0 3f

.control
tran 10p 35n
wrdata ser_mux2.txt v(y) v(clk)
.endc
.end
