* behavioural stand-in, used only while the lane is brought up
.subckt vref_dac code5 code4 code3 code2 code1 code0 en vref vdd vss
bv v vss v = v(vdd,vss) * (45 + 32 * (v(code5,vss) > 0.6) + 16 * (v(code4,vss) > 0.6) + 8 * (v(code3,vss) > 0.6) + 4 * (v(code2,vss) > 0.6) + 2 * (v(code1,vss) > 0.6) + (v(code0,vss) > 0.6)) / 153
rv v vref 1k
cv vref vss 2p
.ends
