* behavioural stand-in, used only while the lane is brought up
.subckt clk_buf in inb out outb vdd vss
bp p vss v = v(vdd,vss) * 0.5 * (1 + tanh(25 * (v(in,vss) - v(vdd,vss) / 2)))
bn n vss v = v(vdd,vss) * 0.5 * (1 + tanh(25 * (v(inb,vss) - v(vdd,vss) / 2)))
rp p out 1k
rn n outb 1k
cp out vss 15f
cn outb vss 15f
.ends
