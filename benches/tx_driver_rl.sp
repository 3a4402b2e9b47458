tx_driver output impedance at the pad, default code

vsupply vdd 0 {vdd}
vhigh on 0 {vdd}

* impedance into the pad with pad_esd, output held high and held low
xheld_high on 0 vdd 0 on on on on on on on pad_high vdd 0 tx_driver
xpad_high pad_high vdd 0 pad_esd
iprobe_high 0 pad_high dc 0 ac 1
xheld_low 0 0 vdd 0 on on on on on on on pad_low vdd 0 tx_driver
xpad_low pad_low vdd 0 pad_esd
iprobe_low 0 pad_low dc 0 ac 1

* driver alone for its output resistance
xbare_high on 0 vdd 0 on on on on on on on bare_high vdd 0 tx_driver
ibare_high 0 bare_high dc 0 ac 1
xbare_low 0 0 vdd 0 on on on on on on on bare_low vdd 0 tx_driver
ibare_low 0 bare_low dc 0 ac 1

* parked with din high, pad open but for pad_esd
xparked on on vdd 0 on on on on on on on pad_parked vdd 0 tx_driver
xpad_parked pad_parked vdd 0 pad_esd

* oe low, pad held at each rail for leakage and at mid-rail for capacitance, pad_esd included
xoff_low 0 0 0 0 on on on on on on on off_low vdd 0 tx_driver
xpad_off_low off_low vdd 0 pad_esd
voff_low off_low 0 0
xoff_high 0 0 0 0 on on on on on on on off_high vdd 0 tx_driver
xpad_off_high off_high vdd 0 pad_esd
voff_high off_high 0 {vdd}
xoff_mid 0 0 0 0 on on on on on on on off_mid vdd 0 tx_driver
xpad_off_mid off_mid vdd 0 pad_esd
voff_mid off_mid 0 dc {vdd/2} ac 1

* the victim line alone, far end open and far end shorted, neighbours held by 50 ohm at both ends
* The open far end goes to ground through 1 Tohm, so that the operating point has a path there.
iline_open 0 line_open dc 0 ac 1
xline_open open_a1 line_open open_a2 open_a1_far line_open_far open_a2_far interposer
rline_open_far line_open_far 0 1e12
ropen_a1 open_a1 0 50
ropen_a2 open_a2 0 50
ropen_a1_far open_a1_far 0 50
ropen_a2_far open_a2_far 0 50
iline_short 0 line_short dc 0 ac 1
xline_short short_a1 line_short short_a2 short_a1_far 0 short_a2_far interposer
rshort_a1 short_a1 0 50
rshort_a2 short_a2 0 50
rshort_a1_far short_a1_far 0 50
rshort_a2_far short_a2_far 0 50

* The operating point meets a singular matrix at the fast corners when it starts from
* zero, so the data node of each driver is seeded with its held level.
.nodeset v(xheld_high.dp)={vdd} v(xbare_high.dp)={vdd}
.nodeset v(xheld_low.dp)=0 v(xbare_low.dp)=0 v(xparked.dp)=0
.nodeset v(xoff_low.dp)=0 v(xoff_high.dp)=0 v(xoff_mid.dp)=0

.control
op
let park_mv = v(pad_parked) * 1000
print park_mv
let off_leak_low_ua = i(voff_low) * 1e6
let off_leak_high_ua = i(voff_high) * 1e6
print off_leak_low_ua off_leak_high_ua

* A 1 A probe makes the node voltage the impedance in ohm.
ac lin 1 1e6 1e6
let rout_high_ohm = real(v(bare_high))
let rout_low_ohm = real(v(bare_low))
print rout_high_ohm rout_low_ohm

ac lin 1 1e9 1e9
let z_high_re = real(v(pad_high))
let z_high_im = imag(v(pad_high))
let z_low_re = real(v(pad_low))
let z_low_im = imag(v(pad_low))
print z_high_re z_high_im z_low_re z_low_im
let off_cap_ff = -imag(i(voff_mid)) / (2 * pi * 1e9) * 1e15
print off_cap_ff
let z_line_open_re = real(v(line_open))
let z_line_open_im = imag(v(line_open))
let z_line_short_re = real(v(line_short))
let z_line_short_im = imag(v(line_short))
print z_line_open_re z_line_open_im z_line_short_re z_line_short_im
.endc
.end
