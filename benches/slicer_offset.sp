Slicer offset at VREF code 31, inp ramped up and down across VREF at 1 GHz
* Cost: about 70 devices (slicer, capture flip-flop, clock inverters, pad, hold capacitor) over
* 87 ns of coarse ramp and about 110 ns of fine ramp, so about 14 device-us a sample. A sample
* took 31 CPU-seconds at tt, so the row's 30 samples cost about 16 CPU-minutes.

vdd vdd 0 {vdd}
vslicer vdds 0 {vdd}

* clock through a kit inverter, rising at k ns + 0.56 ns
vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
xck clk ck0 vdd 0 sg13g2_inv_1

* capture flip-flop as the load on q, on the opposite edge; the byte now clocks it on the
* slicer's own phase, and this deck has not been run that way
xcapclk1 capclkb ck0 vdd 0 sg13g2_inv_1
xcapclk2 capclk capclkb vdd 0 sg13g2_inv_1
xcapture bit bitb capclk q vdd vdd 0 sg13g2_dfrbp_1

* VREF at code 31 (76 of the string's 153 units) from an ideal source behind the DAC's output
* resistance and its 6 pF hold capacitor. 3.1 kOhm is the DAC's largest at code 31 over the
* five corners (ss_cold, against 0.97 kOhm at tt, DC runs of the DAC schematic on 2026-12-22),
* so the slicer's own kickback on inn is worst. The byte's other 15 slicers are left off,
* because their kicks move VREF for every slicer alike and are the VREF spread's business.
.param vref31 = {vdd * 76 / 153}
vref vref_ideal 0 {vref31}
rdac vref_ideal inn 3.1k
xhold1 inn 0 cap_cmim w=36.5u l=36.5u
xhold2 inn 0 cap_cmim w=36.5u l=36.5u
xhold3 inn 0 cap_cmim w=36.5u l=36.5u
cw_vref inn 0 20f

* inp = VREF + ramp from 50 ohm and the receive pad, up from centre - span to centre + span
* and back. The ramp is relative to the ideal VREF, but the figure is read at the pins.
* The ramp waits 3 ns at its start, because the first two decisions after the operating
* point only warm up the boost node and are not counted.
.param centre = 0 span = 40m ramp_ns = 40
vramp data vref_ideal pwl(0 {centre - span} 3n {centre - span} {3n + ramp_ns * 1n} {centre + span}
+ {3n + 2 * ramp_ns * 1n} {centre - span} {4n + 2 * ramp_ns * 1n} {centre - span})
rdata data inp 50
xpad inp vdds 0 pad_esd

xslicer inp inn clk q qb vdds 0 slicer

.control
* coarse ramp, 2 mV a decision over +-40 mV
tran 5p 87n
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata slicer_offset_coarse.txt v(clk) v(inp) v(inn) v(q) v(qb)
meas tran coarse_up find diff when v(q)=$&half td=3n rise=1
meas tran coarse_down find diff when v(q)=$&half td=3n fall=1

* fine ramp, 0.2 mV a decision, about the coarse trip points
* The coarse figures lag the decision by the slicer's delay, up to 1 mV at 2 mV/ns, so the
* fine span keeps 4 mV beyond half the coarse hysteresis.
let centre_now = (coarse_up + coarse_down) / 2
let span_now = abs(coarse_up - coarse_down) / 2 + 4m
let ramp_now = 2 * span_now / 0.2m
alterparam centre = $&centre_now
alterparam span = $&span_now
alterparam ramp_ns = $&ramp_now
let tstop = (2 * ramp_now + 4) * 1n
set tstop = "$&tstop"
reset
tran 5p $tstop
wrdata slicer_offset_fine.txt v(clk) v(inp) v(inn) v(q) v(qb)
.endc
.end
