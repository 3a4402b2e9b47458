* Strobe delay line stepped between two codes while the strobe runs, into the strobe buffer and the byte's load
* The caller sets low0..low5 and high0..high5, the bits of the two codes as 0 or 1, the strobe
* period, and first_step, step_gap and steps. The code steps up at first_step, back down step_gap
* later, and so on, steps times each way. The run starts from power-up (uic) because the operating
* point of the line with the byte's slicer latches failed at ss_cold.

.param strobe_edge=50p bit_edge=30p

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vbuf vdd_buf 0 {vdd}
vhalf half 0 {vdd/2}

* strobe receiver stand-in, a kit buffer from a 1 GHz source
vsrc src 0 pulse(0 {vdd} 0.5n {strobe_edge} {strobe_edge} {period/2-strobe_edge} {period})
xdrive in src vdrive 0 sg13g2_buf_4

* code bits from the logic's flip-flops, 200 ohm sources
vcode0 code0_src 0 pulse({low0*vdd} {high0*vdd} {first_step} {bit_edge} {bit_edge} {step_gap-bit_edge} {2*step_gap})
vcode1 code1_src 0 pulse({low1*vdd} {high1*vdd} {first_step} {bit_edge} {bit_edge} {step_gap-bit_edge} {2*step_gap})
vcode2 code2_src 0 pulse({low2*vdd} {high2*vdd} {first_step} {bit_edge} {bit_edge} {step_gap-bit_edge} {2*step_gap})
vcode3 code3_src 0 pulse({low3*vdd} {high3*vdd} {first_step} {bit_edge} {bit_edge} {step_gap-bit_edge} {2*step_gap})
vcode4 code4_src 0 pulse({low4*vdd} {high4*vdd} {first_step} {bit_edge} {bit_edge} {step_gap-bit_edge} {2*step_gap})
vcode5 code5_src 0 pulse({low5*vdd} {high5*vdd} {first_step} {bit_edge} {bit_edge} {step_gap-bit_edge} {2*step_gap})
rcode0 code0_src code0 200
rcode1 code1_src code1 200
rcode2 code2_src code2 200
rcode3 code3_src code3 200
rcode4 code4_src code4 200
rcode5 code5_src code5 200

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

.tran 10p {first_step+2*steps*step_gap} uic

.option klu

.control
run
wrdata strobe_delay_steps.txt v(dqs_d) v(dqs_d_b) v(half)
.endc
.end
