Sigla model: strobe pair and crosstalk step responses through pads and interposer into strobe_rx
* Every copy is the lane's strobe path with its own drivers, pads, line and receiver, so the
* steps are independent. Steps start at t0; the pair steps are timed from din at vdd/2.

.param t0=200p

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
von on 0 {vdd}

* driver inputs through kit inverters, as the half-rate mux drives din
vrise_src rise_src 0 pwl(0 {vdd} {t0} {vdd} {t0 + 40p} 0)
vfall_src fall_src 0 pwl(0 0 {t0} 0 {t0 + 40p} {vdd})
vquiet_src quiet_src 0 {vdd}
vquiet_b_src quiet_b_src 0 0
xrise_inv din_rise rise_src vdd_bench 0 sg13g2_inv_4
xfall_inv din_fall fall_src vdd_bench 0 sg13g2_inv_4
xquiet_inv din_quiet quiet_src vdd_bench 0 sg13g2_inv_4
xquiet_b_inv din_quiet_b quiet_b_src vdd_bench 0 sg13g2_inv_4

* aggressor source, 0 to vdd with the lane's 40 ps edge, 50 ohm
vaggressor aggressor_src 0 pwl(0 0 {t0} 0 {t0 + 40p} {vdd})

* p on the middle conductor and n beside it, as in the lane, into strobe_rx at its top code
.subckt model_strobe din_p din_n a3_drive p_far n_far vdd on
xdriver_p din_p 0 vdd 0 on on on on on on on p_pad vdd 0 tx_driver
xdriver_n din_n 0 vdd 0 on on on on on on on n_pad vdd 0 tx_driver
xpad_p p_pad vdd 0 pad_esd
xpad_n n_pad vdd 0 pad_esd
ra3 a3_drive a3 50
xpad_a3 a3 vdd 0 pad_esd
xline a3 p_pad n_pad a3_far p_far n_far interposer
xpad_a3_far a3_far vdd 0 pad_esd
xpad_p_far p_far vdd 0 pad_esd
xpad_n_far n_far vdd 0 pad_esd
xreceiver p_far n_far on on on out vdd 0 strobe_rx
xnext next out vdd 0 sg13g2_inv_2
.ends model_strobe

* a rising pair edge takes p up and n down, a falling one the reverse
xstrobe_rise din_rise din_fall 0 strobe_rise_p strobe_rise_n vdd on model_strobe
xstrobe_fall din_fall din_rise 0 strobe_fall_p strobe_fall_n vdd on model_strobe

* crosstalk onto the parked pair (p low, n high)
xstrobe_a3 din_quiet din_quiet_b aggressor_src strobe_a3_p strobe_a3_n vdd on model_strobe

.control
tran 5p 3n
wrdata model_strobe_steps.txt v(din_rise) v(din_fall) v(strobe_rise_p) v(strobe_rise_n) v(strobe_fall_p) v(strobe_fall_n) v(strobe_a3_p) v(strobe_a3_n) v(aggressor_src)
.endc
.end
