* behavioural stand-in, used only while the lane is brought up
.subckt clk_div2 clk clkb rstb q qb vdd vss
aadc [clk rstb] [dclk drstb] sb_adc
ainv drstb dreset sb_inv
aff dnq dclk NULL dreset dq dnq sb_dff
adac [dq dnq] [q qb] sb_dac
.ends
