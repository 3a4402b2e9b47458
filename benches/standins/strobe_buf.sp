* behavioural stand-in, used only while the lane is brought up
.subckt strobe_buf in inb out outb vdd vss
bo out vss v = v(vdd,vss) * 0.5 * (1 + tanh(25 * (v(in,vss) - v(vdd,vss) / 2)))
bb outb vss v = v(vdd,vss) * 0.5 * (1 + tanh(25 * (v(inb,vss) - v(vdd,vss) / 2)))
.ends
