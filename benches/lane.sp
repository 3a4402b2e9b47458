* Sigla lane: one DQ and the forwarded strobe through pads and the 4 mm interposer
* stimulus.spice holds the codes, the word and aggressor patterns and the .tran line
.include stimulus.spice

* supplies, one source for each share of the energy
* The run starts from the operating point with everything in reset, so that VREF and every code
* start settled.
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vstrobe vdd_strobe 0 {vdd}
vbench vdd_bench 0 {vdd}

* bench clock phases, 50 ohm sources with 40 ps edges
vck ck_source 0 pulse(0 {vdd} {clock_start} 40p 40p {0.5 * period - 40p} {period})
vckb ckb_source 0 pulse({vdd} 0 {clock_start} 40p 40p {0.5 * period - 40p} {period})
rck ck_source ck 50
rckb ckb_source ckb 50
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rreset reset_source rstb 50

* register-block codes, static, through the logic's output resistance
vleg_on leg_on_source 0 {vdd}
rleg_on leg_on_source leg_on 200
vlow low_source 0 0
rlow low_source low 200
vhigh high_source 0 {vdd}
rhigh high_source high 200
vdelay_code5 delay_code5 0 {vdd * delay_bit5}
vdelay_code4 delay_code4 0 {vdd * delay_bit4}
vdelay_code3 delay_code3 0 {vdd * delay_bit3}
vdelay_code2 delay_code2 0 {vdd * delay_bit2}
vdelay_code1 delay_code1 0 {vdd * delay_bit1}
vdelay_code0 delay_code0 0 {vdd * delay_bit0}

* RTL 16:8 stage outputs, kit flip-flops on clk250 fed by the word pattern
xrtl0 d0 d0_b clk250 word0 rstb vdd_bench 0 sg13g2_dfrbp_1
xrtl1 d1 d1_b clk250 word1 rstb vdd_bench 0 sg13g2_dfrbp_1
xrtl2 d2 d2_b clk250 word2 rstb vdd_bench 0 sg13g2_dfrbp_1
xrtl3 d3 d3_b clk250 word3 rstb vdd_bench 0 sg13g2_dfrbp_1
xrtl4 d4 d4_b clk250 word4 rstb vdd_bench 0 sg13g2_dfrbp_1
xrtl5 d5 d5_b clk250 word5 rstb vdd_bench 0 sg13g2_dfrbp_1
xrtl6 d6 d6_b clk250 word6 rstb vdd_bench 0 sg13g2_dfrbp_1
xrtl7 d7 d7_b clk250 word7 rstb vdd_bench 0 sg13g2_dfrbp_1

* DQ transmit: 8:1 serialiser, driver, pad
xserial d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb dq_serial clk250 ckbuf ckbuf_b vdd_tx 0 tx_serial8
xdriver dq_serial low vdd_tx low leg_on leg_on leg_on leg_on leg_on leg_on leg_on dq_pad vdd_tx 0 tx_driver
xpad_dq_tx dq_pad vdd_tx 0 pad_esd

* strobe launch: run, retimed on the 1 GHz clock, toggles the pair complementary and edge-aligned
* with DQ; with run low the fixed d1 inputs park it with p low and n high
xrun strobe_run strobe_run_b ckbuf high rstb vdd_strobe 0 sg13g2_dfrbp_1
xmux_p strobe_run low ckbuf ckbuf_b strobe_p_serial vdd_strobe 0 ser_mux2_hr
xmux_n strobe_run_b high ckbuf ckbuf_b strobe_n_serial vdd_strobe 0 ser_mux2_hr
xdriver_p strobe_p_serial low vdd_strobe low leg_on leg_on leg_on leg_on leg_on leg_on leg_on strobe_p_pad vdd_strobe 0 tx_driver
xdriver_n strobe_n_serial low vdd_strobe low leg_on leg_on leg_on leg_on leg_on leg_on leg_on strobe_n_pad vdd_strobe 0 tx_driver
xpad_p_tx strobe_p_pad vdd_strobe 0 pad_esd
xpad_n_tx strobe_n_pad vdd_strobe 0 pad_esd

* aggressors, PRBS15 from 50 ohm with the driver's edge, on the victim's bit boundaries
raggressor1 aggressor1_source aggressor1_pad 50
raggressor2 aggressor2_source aggressor2_pad 50
raggressor3 aggressor3_source aggressor3_pad 50
xpad_a1_tx aggressor1_pad vdd_bench 0 pad_esd
xpad_a2_tx aggressor2_pad vdd_bench 0 pad_esd
xpad_a3_tx aggressor3_pad vdd_bench 0 pad_esd

* interposer, no far-end termination
xline_dq aggressor1_pad dq_pad aggressor2_pad aggressor1_far dq_far aggressor2_far interposer
xline_strobe aggressor3_pad strobe_p_pad strobe_n_pad aggressor3_far strobe_p_far strobe_n_far interposer
xpad_a1_rx aggressor1_far vdd_bench 0 pad_esd
xpad_a2_rx aggressor2_far vdd_bench 0 pad_esd
xpad_a3_rx aggressor3_far vdd_bench 0 pad_esd

* DQ receive: pad, VREF and the two slicers
xpad_dq_rx dq_far vdd_rx 0 pad_esd

* VREF has a supply of its own, counted in the strobe's shared eighth
vvref vdd_vref 0 {vdd}
vvref_en vref_en_source 0 {vdd}
rvref_en vref_en_source vref_en 200
vvref_code5 vref_code5 0 {vdd * vref_bit5}
vvref_code4 vref_code4 0 {vdd * vref_bit4}
vvref_code3 vref_code3 0 {vdd * vref_bit3}
vvref_code2 vref_code2 0 {vdd * vref_bit2}
vvref_code1 vref_code1 0 {vdd * vref_bit1}
vvref_code0 vref_code0 0 {vdd * vref_bit0}
xvref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vref_en vref vdd_vref 0 vref_dac
xslicer_even dq_far vref dqs_d q_even q_even_b vdd_rx 0 slicer
xslicer_odd dq_far vref dqs_d_b q_odd q_odd_b vdd_rx 0 slicer

* the other seven DQ of the byte on VREF and the strobe route, one m=7 instance each
* m does not multiply the kit's MIM inside a subcircuit, so the slicer's copies does. Their
* data comes from a bench source with the victim's pattern and the far-end edge, not
* from the victim's pad, which would double its far-end load.
rbyte_dq byte_dq_source byte_dq 50
xbyte_slicer_even byte_dq vref dqs_d_far byte_q_even byte_q_even_b vdd_bench 0 slicer m=7 copies=7
xbyte_slicer_odd byte_dq vref dqs_d_b_far byte_q_odd byte_q_odd_b vdd_bench 0 slicer m=7 copies=7
xbyte_capture_even byte_bit_even byte_bit_even_b dqs_d_far byte_q_even rstb vdd_bench 0 sg13g2_dfrbp_1 m=7
xbyte_capture_odd byte_bit_odd byte_bit_odd_b dqs_d_b_far byte_q_odd rstb vdd_bench 0 sg13g2_dfrbp_1 m=7

* strobe receive: pads, receiver at its top hysteresis code, delay line
xpad_p_rx strobe_p_far vdd_strobe 0 pad_esd
xpad_n_rx strobe_n_far vdd_strobe 0 pad_esd
xstrobe_rx strobe_p_far strobe_n_far high high high strobe vdd_strobe 0 strobe_rx
xdelay strobe delay_code5 delay_code4 delay_code3 delay_code2 delay_code1 delay_code0 dqs_line dqs_line_b vdd_strobe 0 strobe_delay
xbuf dqs_line dqs_line_b dqs_d dqs_d_b vdd_strobe 0 strobe_buf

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

* memory-core capture on each slicer's own strobe phase, one period after its decision
* The slicer's SR latch holds its output through precharge, so the flip-flop has the whole
* period less its setup. The opposite phase left it 500 ps, and ss_cold used nearly all of it.
xcapture_even bit_even bit_even_b dqs_d q_even rstb vdd_bench 0 sg13g2_dfrbp_1
xcapture_odd bit_odd bit_odd_b dqs_d_b q_odd rstb vdd_bench 0 sg13g2_dfrbp_1

* start from reset
* rstb holds the capture flip-flops clear and the strobe pair parked (p low, n high) through the
* operating point, so dqs_d is low and dqs_d_b high. The even slicers precharge and the odd ones
* evaluate, and either can hold both states at DC, so .ic starts every q low, as the parked DQ
* and the cleared flip-flops leave them.
.ic v(q_even)=0 v(q_even_b)={vdd} v(q_odd)=0 v(q_odd_b)={vdd}
.ic v(byte_q_even)=0 v(byte_q_even_b)={vdd} v(byte_q_odd)=0 v(byte_q_odd_b)={vdd}

* KLU, with gmin stepping straight away
* The first plain Newton solve of the operating point meets a singular matrix on a PSP noise node
* under KLU, and gmin stepping then converges, so noopiter skips that attempt.
.option reltol=2e-3 klu noopiter

* the kit's safe-operating check, reported per device in the log
.param SWSOA=1

.control
echo soa check on
run
wrdata lane.txt v(ck) v(dq_far) v(vref) v(dqs_d) v(dqs_d_b) v(bit_even) v(bit_odd) i(vtx) i(vrx) i(vstrobe) i(vvref) v(strobe_p_far) v(strobe_n_far) v(clk250) v(dq_serial)
.endc

* node voltages of the stressed devices, written after the run
.include probes.spice
.end
