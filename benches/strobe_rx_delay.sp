* strobe_rx delay, duty-cycle distortion and supply current at 1 GHz with 60 ps edges from 50 ohm
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 {vdd}
vh1 hyst1 0 {vdd}
vh0 hyst0 0 {vdd}

* complementary 1 GHz pair, 60 ps edges, 50 ohm
vsp ps 0 pulse(0 {vdd} 1n 60p 60p 440p 1n)
vsn ns 0 pulse({vdd} 0 1n 60p 60p 440p 1n)
rp ps inp 50
rn ns inn 50

* next stage: strobe delay input, kit inverter plus wire
X1 inp inn en hyst1 hyst0 out vdd 0 strobe_rx
Xload load out vddl 0 sg13g2_inv_2
cload out 0 5f

.control
tran 1p 8n
meas tran supply avg vdd#branch from=4n to=8n
let current_ua = -supply * 1e6
print current_ua
wrdata delay.txt v(inp) v(inn) v(out) v(vdd)
.endc
.end
