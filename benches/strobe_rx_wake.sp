* strobe_rx wake-up with the strobe pair parked low
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vh1 hyst1 0 {vdd}
vh0 hyst0 0 {vdd}

* pair parked (p low, n high) until 22 ns, then 1 GHz
vsp ps 0 pulse(0 {vdd} 22n 60p 60p 440p 1n)
vsn ns 0 pulse({vdd} 0 22n 60p 60p 440p 1n)
rp ps inp 50
rn ns inn 50

X1 inp inn en hyst1 hyst0 out vdd 0 strobe_rx
Xload load out vddl 0 sg13g2_inv_2
cload out 0 5f

.control
tran 2p 26n
meas tran leakage avg vdd#branch from=0.2n to=0.9n
let off_current_na = -leakage * 1e9
print off_current_na
wrdata wake.txt v(en) v(inp) v(inn) v(out) v(vdd)
.endc
.end
