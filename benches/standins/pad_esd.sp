* behavioural stand-in, used only while the lane is brought up
.subckt pad_esd pad vdd vss
c1 pad vss 200f
.ends
