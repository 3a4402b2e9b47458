Sigla model: driver-to-slicer and crosstalk step responses of one DQ through pads and interposer
* Every copy is the lane's path with its own driver, pads, line and receive load, so the
* steps are independent. Steps start at t0; the driver steps are timed from din at vdd/2.

.param t0=200p

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
von on 0 {vdd}
vmid mid 0 {vdd / 2}
vlow_slicer slicer_clk_low 0 0

* driver inputs through kit inverters, as the half-rate mux drives din
vrise_src rise_src 0 pwl(0 {vdd} {t0} {vdd} {t0 + 40p} 0)
vfall_src fall_src 0 pwl(0 0 {t0} 0 {t0 + 40p} {vdd})
vquiet_src quiet_src 0 {vdd}
xrise_inv din_rise rise_src vdd_bench 0 sg13g2_inv_4
xfall_inv din_fall fall_src vdd_bench 0 sg13g2_inv_4
xquiet_inv din_quiet quiet_src vdd_bench 0 sg13g2_inv_4

* aggressor source, 0 to vdd with the lane's 40 ps edge, 50 ohm
vaggressor aggressor_src 0 pwl(0 0 {t0} 0 {t0 + 40p} {vdd})

* DQ rising and falling steps, quiet neighbours held by 50 ohm
.subckt model_dq din a1_drive a2_drive far vdd on mid slicer_clk_low
xdriver din 0 vdd 0 on on on on on on on pad vdd 0 tx_driver
xpad_near pad vdd 0 pad_esd
ra1 a1_drive a1 50
ra2 a2_drive a2 50
xpad_a1 a1 vdd 0 pad_esd
xpad_a2 a2 vdd 0 pad_esd
xline a1 pad a2 a1_far far a2_far interposer
xpad_a1_far a1_far vdd 0 pad_esd
xpad_a2_far a2_far vdd 0 pad_esd
xpad_far far vdd 0 pad_esd
* one slicer in evaluation and one in reset, as the two alternate in the lane
xslicer_even far mid vdd q_even q_even_b vdd 0 slicer
xslicer_odd far mid slicer_clk_low q_odd q_odd_b vdd 0 slicer
.ends model_dq

xdq_rise din_rise 0 0 dq_rise_far vdd on mid slicer_clk_low model_dq
xdq_fall din_fall 0 0 dq_fall_far vdd on mid slicer_clk_low model_dq

* crosstalk onto a victim held low by its driver
xdq_a1 din_quiet aggressor_src 0 dq_a1_far vdd on mid slicer_clk_low model_dq
xdq_a2 din_quiet 0 aggressor_src dq_a2_far vdd on mid slicer_clk_low model_dq

.control
tran 5p 3n
wrdata model_dq_steps.txt v(din_rise) v(din_fall) v(dq_rise_far) v(dq_fall_far) v(dq_a1_far) v(dq_a2_far) v(aggressor_src)
.endc
.end
