Sigla interposer, pulse and step responses

* 500 ps pulse between 50 ohm ports
Vpulse pulse_src 0 pulse(0 1 100p 40p 40p 460p 10n)
Rpulse_source pulse_src pulse_in 50
Rpulse_load pulse_out 0 50
Rpulse_a1_in pulse_a1_in 0 50
Rpulse_a1_out pulse_a1_out 0 50
Rpulse_a2_in pulse_a2_in 0 50
Rpulse_a2_out pulse_a2_out 0 50
Xpulse pulse_a1_in pulse_in pulse_a2_in pulse_a1_out pulse_out pulse_a2_out interposer

* step between 50 ohm ports
Vstep step_src 0 pwl(0 0 100p 0 140p 1)
Rstep_source step_src step_in 50
Rstep_load step_out 0 50
Rstep_a1_in step_a1_in 0 50
Rstep_a1_out step_a1_out 0 50
Rstep_a2_in step_a2_in 0 50
Rstep_a2_out step_a2_out 0 50
Xstep step_a1_in step_in step_a2_in step_a1_out step_out step_a2_out interposer

* step as the lane sees it
* Every line has a 50 ohm driver, a 200 fF pad at each end and an open far end.
Vlane lane_src 0 pwl(0 0 100p 0 140p 1)
Rlane_source lane_src lane_in 50
Clane_near lane_in 0 200f
Clane_far lane_out 0 200f
Rlane_a1 lane_a1_in 0 50
Clane_a1_near lane_a1_in 0 200f
Clane_a1_far lane_a1_out 0 200f
Rlane_a2 lane_a2_in 0 50
Clane_a2_near lane_a2_in 0 200f
Clane_a2_far lane_a2_out 0 200f
Xlane lane_a1_in lane_in lane_a2_in lane_a1_out lane_out lane_a2_out interposer

.control
tran 1p 3n 0 1p
wrdata channel_pulse.txt v(pulse_src) v(pulse_out) v(step_src) v(step_out) v(lane_src) v(lane_out)
.endc
.end
