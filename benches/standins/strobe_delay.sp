* behavioural stand-in, used only while the lane is brought up; its delay is the parameter standin_delay
.subckt strobe_delay in code5 code4 code3 code2 code1 code0 out outb vdd vss
bi i vss v = v(in,vss)
t1 i vss m vss z0=50 td={standin_delay}
rm m vss 50
bo out vss v = v(vdd,vss) * 0.5 * (1 + tanh(25 * (v(m,vss) - v(vdd,vss) / 2)))
bb outb vss v = v(vdd,vss) * 0.5 * (1 - tanh(25 * (v(m,vss) - v(vdd,vss) / 2)))
.ends
