* strobe_rx static hysteresis and offset, four codes
.param code=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vh1 hyst1 0 {vdd*floor(code/2)}
vh0 hyst0 0 {vdd*(code-2*floor(code/2))}

* inp = cm + vd, inn = cm, each through 50 ohm
vcm cm 0 {vdd/2}
vd ps cm 0
rp ps inp 50
rn cm inn 50

X1 inp inn en hyst1 hyst0 out vdd 0 strobe_rx
Xload load out vdd 0 sg13g2_inv_2
cload out 0 5f

.control
foreach code 0 1 2 3
  alterparam code = $code
  reset

  * quasi-static triangle, up then down
  dc vd -0.06 0.06 0.0001
  let diff = v(inp) - v(inn)
  wrdata hyst_up_{$code}.txt diff v(out) v(vdd)
  dc vd 0.06 -0.06 -0.0001
  let diff = v(inp) - v(inn)
  wrdata hyst_down_{$code}.txt diff v(out) v(vdd)
end

* ramp check at the top code
* A ramp reads high because the latch flips slowly when it is barely past
* its fold. The error shrinks only slowly with the slope (about as its 2/3
* power in our runs), so the DC sweep above is the figure and these two
* runs show the trend towards it.
alterparam code = 3
reset
alter vd pwl = [ 0 -0.06 400n 0.06 800n -0.06 ]
tran 0.5n 800n
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)
meas tran up find diff when v(out)=$&half rise=1
meas tran down find diff when v(out)=$&half fall=1
let ramp_400ns_top_mv = (up - down) * 1000
print ramp_400ns_top_mv

alter vd pwl = [ 0 -0.06 800n 0.06 1600n -0.06 ]
tran 1n 1600n
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)
meas tran up find diff when v(out)=$&half rise=1
meas tran down find diff when v(out)=$&half fall=1
let ramp_800ns_top_mv = (up - down) * 1000
print ramp_800ns_top_mv
.endc
.end
