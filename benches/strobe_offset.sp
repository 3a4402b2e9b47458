* strobe_rx residual offset and hysteresis at the top and the lowest hysteresis code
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

* quasi-static ramp up then down, top code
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
let offset_mv = ($up + down) * 500
let hysteresis_mv = ($up - down) * 1000
print offset_mv hysteresis_mv

* lowest code on a shorter sweep
* Its trip points lie within 25 mV of zero over the samples, so +-40 mV keeps both
* in the sweep at half the points. Each measure has a name of its own, because a
* failed measure would leave the old value in place.
alter vh1 dc = 0
alter vh0 dc = 0
dc vd -0.04 0.04 0.0001
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)
meas dc up_low find diff when v(out)=$&half rise=1
set up_low = "$&up_low"
dc vd 0.04 -0.04 -0.0001
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)
meas dc down_low find diff when v(out)=$&half fall=1
let hysteresis_low_mv = ($up_low - down_low) * 1000
print hysteresis_low_mv
.endc
.end
