* Strobe delay line into the strobe buffer and the byte's load, delay of both edges at 32 codes
* The caller sets seg, the time given to each code, start, the power-up time before the first
* code, lead, the time from a code change to the strobe pulse, and code5_high, 0 for codes 0 to 31
* or 1 for codes 32 to 63. Code bits change at the start of each segment, and one 500 ps strobe
* pulse follows once the decoder and the loads have settled. The run
* starts from power-up (uic) because the operating point of the line with the byte's slicer
* latches failed at ss_cold.

.param width=500p

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vbuf vdd_buf 0 {vdd}
vhalf half 0 {vdd/2}

* strobe receiver buffer stand-in
vsrc src 0 pulse({vdd} 0 {start+lead} 40p 40p {width-40p} {seg})
xdrive in src vdrive 0 sg13g2_inv_2

* binary count, one code per segment
vc0 code0 0 pulse(0 {vdd} {start+seg} 40p 40p {seg-40p} {2*seg})
vc1 code1 0 pulse(0 {vdd} {start+2*seg} 40p 40p {2*seg-40p} {4*seg})
vc2 code2 0 pulse(0 {vdd} {start+4*seg} 40p 40p {4*seg-40p} {8*seg})
vc3 code3 0 pulse(0 {vdd} {start+8*seg} 40p 40p {8*seg-40p} {16*seg})
vc4 code4 0 pulse(0 {vdd} {start+16*seg} 40p 40p {16*seg-40p} {32*seg})
vc5 code5 0 {code5_high*vdd}

xdut in code5 code4 code3 code2 code1 code0 dqs_line dqs_line_b vdd 0 strobe_delay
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

* the step is capped because crossings are interpolated between time points
.tran 10p {start+32*seg} uic

.option klu

.control
run
wrdata strobe_delay_sweep.txt v(in) v(dqs_d) v(dqs_d_b) v(half)
.endc
.end
