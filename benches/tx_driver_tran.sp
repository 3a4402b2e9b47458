tx_driver transient into the open 4 mm interposer

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vhigh on 0 {vdd}

* 2 Gb/s pattern 0001011100101100 twice, through a kit inverter, so the source is inverted
vpattern pattern 0 pwl
+ 0 {vdd}
+ 1680p {vdd} 1720p 0
+ 2180p 0 2220p {vdd}
+ 2680p {vdd} 2720p 0
+ 4180p 0 4220p {vdd}
+ 5180p {vdd} 5220p 0
+ 5680p 0 5720p {vdd}
+ 6180p {vdd} 6220p 0
+ 7180p 0 7220p {vdd}
+ 9680p {vdd} 9720p 0
+ 10180p 0 10220p {vdd}
+ 10680p {vdd} 10720p 0
+ 12180p 0 12220p {vdd}
+ 13180p {vdd} 13220p 0
+ 13680p 0 13720p {vdd}
+ 14180p {vdd} 14220p 0
+ 15180p 0 15220p {vdd}
xsource din_source pattern vdd_bench 0 sg13g2_inv_4
vdin din_source din 0

* driver, default code
xdriver din 0 vdd 0 on on on on on on on pad vdd 0 tx_driver

* the operating point at some crossed corners is singular without a hint of the data state
.nodeset v(xdriver.dp)=0
xpad_near pad vdd 0 pad_esd

* victim line open at the far end, quiet neighbours held by 50 ohm
xline aggressor1 pad aggressor2 aggressor1_far far aggressor2_far interposer
xpad_far far vdd 0 pad_esd
raggressor1 aggressor1 0 50
raggressor2 aggressor2 0 50
xpad_aggressor1 aggressor1 vdd 0 pad_esd
xpad_aggressor2 aggressor2 vdd 0 pad_esd
xpad_aggressor1_far aggressor1_far vdd 0 pad_esd
xpad_aggressor2_far aggressor2_far vdd 0 pad_esd

.control
tran 2p 16.4n

* levels before the 000 to 1 and the 111 to 0 edges of the second pass
meas tran supply find v(vdd) at=1n
meas tran pad_low find v(pad) at=9.6n
meas tran pad_high find v(pad) at=12.1n
let level20 = pad_low + 0.2 * (pad_high - pad_low)
let level50 = pad_low + 0.5 * (pad_high - pad_low)
let level80 = pad_low + 0.8 * (pad_high - pad_low)
let din_mid = supply / 2

* rising edge
meas tran din_rise when v(din)=$&din_mid rise=1 from=9.6n
meas tran pad_rise20 when v(pad)=$&level20 rise=1 from=9.6n
meas tran pad_rise50 when v(pad)=$&level50 rise=1 from=9.6n
meas tran pad_rise80 when v(pad)=$&level80 rise=1 from=9.6n

* falling edge
meas tran din_fall when v(din)=$&din_mid fall=1 from=12.1n
meas tran pad_fall80 when v(pad)=$&level80 fall=1 from=12.1n
meas tran pad_fall50 when v(pad)=$&level50 fall=1 from=12.1n
meas tran pad_fall20 when v(pad)=$&level20 fall=1 from=12.1n

* charge over the second pass and into din on its rising edge
meas tran supply_charge integ i(vsupply) from=8.2n to=16.2n
meas tran din_charge integ i(vdin) from=9.6n to=9.9n

let rise_ps = (pad_rise80 - pad_rise20) * 1e12
let fall_ps = (pad_fall20 - pad_fall80) * 1e12
let delay_rise_ps = (pad_rise50 - din_rise) * 1e12
let delay_fall_ps = (pad_fall50 - din_fall) * 1e12
let swing_mv = (pad_high - pad_low) * 1000
let energy_pj_per_bit = -supply_charge * supply / 16 * 1e12
let din_cap_ff = din_charge / supply * 1e15
print rise_ps fall_ps delay_rise_ps delay_fall_ps swing_mv energy_pj_per_bit din_cap_ff
.endc
.end
