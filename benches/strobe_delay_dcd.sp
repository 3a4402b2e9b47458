* Strobe delay line at codes 0 and 63 with a running 1 GHz strobe

vdrive vdrive 0 {vdd}
vhalf half 0 {vdd/2}
vsrc src 0 pulse({vdd} 0 100p 40p 40p 460p 1n)
xdrive in src vdrive 0 sg13g2_inv_2

* one line per code, each on its own supply
vdd0 vdd0 0 {vdd}
vdd63 vdd63 0 {vdd}
xlow in 0 0 0 0 0 0 out0 outb0 vdd0 0 strobe_delay
xhigh in vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 out63 outb63 vdd63 0 strobe_delay

* slicer clock input, flip-flop clock pin and route, estimated
cout0 out0 0 25f
coutb0 outb0 0 25f
cout63 out63 0 25f
coutb63 outb63 0 25f

* Sparse 1.3 lost the operating point at ss_cold, KLU finds it
.option klu

.control
tran 8p 7.6n
* the fourth edge finds both lines full and settled
meas tran rise_in when v(in)=v(half) rise=4
meas tran fall_in when v(in)=v(half) fall=4
meas tran rise0 when v(out0)=v(half) rise=4
meas tran fall0 when v(out0)=v(half) fall=4
meas tran rise63 when v(out63)=v(half) rise=4
meas tran fall63 when v(out63)=v(half) fall=4
meas tran fallb0 when v(outb0)=v(half) fall=4
meas tran fallb63 when v(outb63)=v(half) fall=4
meas tran half_level find v(half) at=1n
meas tran charge0 integ i(vdd0) from=5n to=7n
meas tran charge63 integ i(vdd63) from=5n to=7n
let dcd_rise0_ps = (rise0 - rise_in) * 1e12
let dcd_fall0_ps = (fall0 - fall_in) * 1e12
let dcd_rise63_ps = (rise63 - rise_in) * 1e12
let dcd_fall63_ps = (fall63 - fall_in) * 1e12
let dcd_skew0_ps = (fallb0 - rise0) * 1e12
let dcd_skew63_ps = (fallb63 - rise63) * 1e12
let dcd_energy0_pj = -charge0 * 2 * half_level / 2 * 1e12
let dcd_energy63_pj = -charge63 * 2 * half_level / 2 * 1e12
print dcd_rise0_ps dcd_fall0_ps dcd_rise63_ps dcd_fall63_ps dcd_skew0_ps dcd_skew63_ps
print dcd_energy0_pj dcd_energy63_pj
.endc
.end
