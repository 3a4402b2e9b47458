* behavioural stand-in, used only while the lane is brought up
.subckt strobe_rx inp inn en hyst1 hyst0 out vdd vss
bo o vss v = v(vdd,vss) * 0.5 * (1 + tanh(40 * v(inp,inn))) * 0.5 * (1 + tanh(25 * (v(en,vss) - v(vdd,vss) / 2)))
ro o out 1k
co out vss 30f
.ends
