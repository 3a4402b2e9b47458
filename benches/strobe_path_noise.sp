* Strobe path for the jitter runs, from the far-end pads to the byte's slicer clocks
* Included by the decks that sigla.noise writes, which add the pair's source, the holds and the runs.

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* receiver at its top hysteresis code, delay line at mid code
xpad_p_far inp vdd 0 pad_esd
xpad_n_far inn vdd 0 pad_esd
xrx inp inn high high high strobe vdd 0 strobe_rx
xdelay strobe high low low low low low dqs_line dqs_line_b vdd 0 strobe_delay
xbuf dqs_line dqs_line_b dqs_d dqs_d_b vdd 0 strobe_buf

* byte strobe load, the lane's own DQ at the near end, data and VREF held at static levels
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

* the other seven DQ of the byte at the far end
* m does not multiply the kit's MIM inside a subcircuit, so the slicer's copies does.
xbyte_slicer_even byte_dq vref dqs_d_far byte_q_even byte_q_even_b vdd_bench 0 slicer m=7 copies=7
xbyte_slicer_odd byte_dq vref dqs_d_b_far byte_q_odd byte_q_odd_b vdd_bench 0 slicer m=7 copies=7
xbyte_capture_even byte_bit_even byte_bit_even_b dqs_d_far byte_q_even high vdd_bench 0 sg13g2_dfrbp_1 m=7
xbyte_capture_odd byte_bit_odd byte_bit_odd_b dqs_d_b_far byte_q_odd high vdd_bench 0 sg13g2_dfrbp_1 m=7

* transmit clock buffer, loaded by the strobe pair's half-rate muxes
xclk ck ckb ckbuf ckbuf_b vdd 0 clk_buf
xmux_p high low ckbuf ckbuf_b strobe_p_serial vdd 0 ser_mux2_hr
xmux_n low high ckbuf ckbuf_b strobe_n_serial vdd 0 ser_mux2_hr
cw_serial_p strobe_p_serial 0 20f
cw_serial_n strobe_n_serial 0 20f

* At ss_cold the transient's operating point found no solution at the default reltol (timestep
* too small at a pad's ESD diode), and source stepping reaches it at the lane's 2e-3.
.option reltol=2e-3
