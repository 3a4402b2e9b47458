* Sigla lane clocks: word-clock phase and launch edges at the corner
vdd vdd 0 pwl(0 0 1n {vdd})
vck ck_source 0 pulse(0 {vdd} {clock_start} 40p 40p {0.5 * period - 40p} {period})
vckb ckb_source 0 pulse({vdd} 0 {clock_start} 40p 40p {0.5 * period - 40p} {period})
rck ck_source ck 50
rckb ckb_source ckb 50
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rreset reset_source rstb 50
vleg_on leg_on 0 pwl(0 0 1n {vdd})
vlow low 0 0
vhigh high 0 pwl(0 0 1n {vdd})

* every word carries a one in its first slot, so the first DQ edge marks serial bit 0
xrtl0 d0 d0_b clk250 high rstb vdd 0 sg13g2_dfrbp_1
xrtl1 d1 d1_b clk250 low rstb vdd 0 sg13g2_dfrbp_1
xrtl2 d2 d2_b clk250 low rstb vdd 0 sg13g2_dfrbp_1
xrtl3 d3 d3_b clk250 low rstb vdd 0 sg13g2_dfrbp_1
xrtl4 d4 d4_b clk250 low rstb vdd 0 sg13g2_dfrbp_1
xrtl5 d5 d5_b clk250 low rstb vdd 0 sg13g2_dfrbp_1
xrtl6 d6 d6_b clk250 low rstb vdd 0 sg13g2_dfrbp_1
xrtl7 d7 d7_b clk250 low rstb vdd 0 sg13g2_dfrbp_1
xserial d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb dq_serial clk250 ckbuf ckbuf_b vdd 0 tx_serial8
xdriver dq_serial low vdd low leg_on leg_on leg_on leg_on leg_on leg_on leg_on dq_pad vdd 0 tx_driver
xpad_dq dq_pad vdd 0 pad_esd
cline_dq dq_pad 0 400f
xrun strobe_run strobe_run_b ckbuf high rstb vdd 0 sg13g2_dfrbp_1
xmux_p strobe_run low ckbuf ckbuf_b strobe_p_serial vdd 0 ser_mux2_hr
xmux_n strobe_run_b high ckbuf ckbuf_b strobe_n_serial vdd 0 ser_mux2_hr
xdriver_p strobe_p_serial low vdd low leg_on leg_on leg_on leg_on leg_on leg_on leg_on strobe_p_pad vdd 0 tx_driver
xdriver_n strobe_n_serial low vdd low leg_on leg_on leg_on leg_on leg_on leg_on leg_on strobe_n_pad vdd 0 tx_driver
xpad_p strobe_p_pad vdd 0 pad_esd
xpad_n strobe_n_pad vdd 0 pad_esd
cline_p strobe_p_pad 0 400f
cline_n strobe_n_pad 0 400f

.option reltol=2e-3

.control
tran 20p 24n uic
wrdata clocks.txt v(clk250) v(strobe_p_pad) v(dq_pad) v(ck)
.endc
.end
