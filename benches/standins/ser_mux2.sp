* behavioural stand-in, used only while the lane is brought up
.subckt ser_mux2 d0 d1 clk clkb y vdd vss
aadc [d0 d1 clk] [dd0 dd1 dclk] sb_adc
ainv dclk dclkn sb_inv
alat dd1 dclkn NULL NULL dl1 NULL sb_latch
aa0 [dd0 dclkn] da0 sb_and
aa1 [dl1 dclk] da1 sb_and
aor [da0 da1] dy sb_or
adac [dy] [y] sb_dac
.ends
