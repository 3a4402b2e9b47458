* behavioural stand-in, used only while the lane is brought up
.subckt slicer inp inn clk q qb vdd vss
bc c vss v = v(vdd,vss) * 0.5 * (1 + tanh(50 * v(inp,inn)))
aadc [c clk] [dc dclk] sb_adc
aff dc dclk NULL NULL dq dqb sb_dff
adac [dq dqb] [q qb] sb_dac
.ends
