* Strobe delay line at one code with a running 1 GHz strobe, into the strobe buffer and the byte's load
* The caller sets code_high, 0 for code 0 or 1 for code 63. The run starts from power-up (uic)
* and the strobe starts once the line has settled.

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vbuf vdd_buf 0 {vdd}
vhalf half 0 {vdd/2}
vcode code 0 {code_high*vdd}

vsrc src 0 pulse({vdd} 0 4.1n 40p 40p 460p 1n)
xdrive in src vdrive 0 sg13g2_inv_2

xdut in code code code code code code dqs_line dqs_line_b vdd 0 strobe_delay
xbuf dqs_line dqs_line_b dqs_d dqs_d_b vdd_buf 0 strobe_buf

* byte strobe load, the lane's own DQ at the near end, data and VREF held at static levels
vbench vdd_bench 0 {vdd}
vhigh high 0 {vdd}
vbyte_dq byte_dq_level 0 0.7
rbyte_dq byte_dq_level byte_dq 1k
vvref vref_level 0 0.6
rvref vref_level vref 1k
xslicer_even byte_dq vref dqs_d q_even q_even_b vdd_bench 0 slicer
xslicer_odd byte_dq vref dqs_d_b q_odd q_odd_b vdd_bench 0 slicer
xcapture_even bit_even bit_even_b dqs_d q_even high vdd_bench 0 sg13g2_dfrbp_1
xcapture_odd bit_odd bit_odd_b dqs_d_b q_odd high vdd_bench 0 sg13g2_dfrbp_1

* strobe route across the byte, 400 um estimated as 70 ohm and 80 fF a phase
rw_dqs1 dqs_d dqs_d_r1 17.5
cw_dqs1 dqs_d_r1 0 20f
rw_dqs2 dqs_d_r1 dqs_d_r2 17.5
cw_dqs2 dqs_d_r2 0 20f
rw_dqs3 dqs_d_r2 dqs_d_r3 17.5
cw_dqs3 dqs_d_r3 0 20f
rw_dqs4 dqs_d_r3 dqs_d_far 17.5
cw_dqs4 dqs_d_far 0 20f
rw_dqs_b1 dqs_d_b dqs_d_b_r1 17.5
cw_dqs_b1 dqs_d_b_r1 0 20f
rw_dqs_b2 dqs_d_b_r1 dqs_d_b_r2 17.5
cw_dqs_b2 dqs_d_b_r2 0 20f
rw_dqs_b3 dqs_d_b_r2 dqs_d_b_r3 17.5
cw_dqs_b3 dqs_d_b_r3 0 20f
rw_dqs_b4 dqs_d_b_r3 dqs_d_b_far 17.5
cw_dqs_b4 dqs_d_b_far 0 20f

* the other seven DQ of the byte at the far end, one m=7 instance each
* m does not multiply the kit's MIM inside a subcircuit, so the slicer's copies does.
xbyte_slicer_even byte_dq vref dqs_d_far byte_q_even byte_q_even_b vdd_bench 0 slicer m=7 copies=7
xbyte_slicer_odd byte_dq vref dqs_d_b_far byte_q_odd byte_q_odd_b vdd_bench 0 slicer m=7 copies=7
xbyte_capture_even byte_bit_even byte_bit_even_b dqs_d_far byte_q_even high vdd_bench 0 sg13g2_dfrbp_1 m=7
xbyte_capture_odd byte_bit_odd byte_bit_odd_b dqs_d_b_far byte_q_odd high vdd_bench 0 sg13g2_dfrbp_1 m=7

.option klu

.control
tran 8p 11.6n uic
* the fourth edge after the start finds the line full and settled
meas tran rise_in when v(in)=v(half) rise=4 td=4n
meas tran fall_in when v(in)=v(half) fall=4 td=4n
meas tran rise_out when v(dqs_d)=v(half) rise=4 td=4n
meas tran fall_out when v(dqs_d)=v(half) fall=4 td=4n
meas tran fall_outb when v(dqs_d_b)=v(half) fall=4 td=4n
meas tran half_level find v(half) at=5n
meas tran charge integ i(vdd) from=9n to=11n
let dcd_rise_ps = (rise_out - rise_in) * 1e12
let dcd_fall_ps = (fall_out - fall_in) * 1e12
let dcd_skew_ps = (fall_outb - rise_out) * 1e12
let dcd_energy_pj = -charge * 2 * half_level / 2 * 1e12
print dcd_rise_ps dcd_fall_ps dcd_skew_ps dcd_energy_pj
.endc
.end
