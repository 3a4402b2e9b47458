* strobe_rx hysteresis at the top code, referred to the pads
vdd vdd 0 {vdd}
ven en 0 {vdd}
vh1 hyst1 0 {vdd}
vh0 hyst0 0 {vdd}

* inp = cm + vd, inn = cm, each through 50 ohm
vcm cm 0 {vdd/2}
vd ps cm 0
rp ps inp 50
rn cm inn 50

X1 inp inn en hyst1 hyst0 out vdd 0 strobe_rx
Xload load out vdd 0 sg13g2_inv_2

* quasi-static sweep up then down
.control
dc vd -0.06 0.06 0.0001
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)
meas dc up find diff when v(out)=$&half rise=1
set up = "$&up"
dc vd 0.06 -0.06 -0.0001
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)
meas dc down find diff when v(out)=$&half fall=1
let strobe_hysteresis_top_mv = ($up - down) * 1000
print strobe_hysteresis_top_mv
.endc
.end
