* behavioural stand-in, used only while the lane is brought up
.subckt tx_driver din park oe leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 pad vdd vss
bs s vss v = v(vdd,vss) * 0.5 * (1 + tanh(25 * (v(din,vss) - v(vdd,vss) / 2))) * 0.5 * (1 - tanh(25 * (v(park,vss) - v(vdd,vss) / 2)))
rs s e 1k
ce e vss 25f
be f vss v = v(e,vss)
* 50 ohm while oe is high, open while it is low
bo f pad i = (v(f,pad) / 50) * 0.5 * (1 + tanh(25 * (v(oe,vss) - v(vdd,vss) / 2)))
.ends
