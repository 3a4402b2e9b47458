* Sigla reset_sync, divider release across the byte at one release time

* The run's parameters give the release time, and every divider starts in reset.

* 1 GHz phases from 50 ohm sources
vck ckp 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rck ckp clk1g 50
vckb ckbp 0 pulse({vdd} 0 0.48n 40p 40p 460p 1n)
rckb ckbp clk1g_b 50

* asynchronous reset from the logic
vrst rst_source 0 pwl(0 0 {release - 50p} 0 {release + 50p} {vdd})
rrst rst_source rstb_in 50

vdq vdd_dq 0 {vdd}
vreset vdd_reset 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock route to the far DQ, 400 um as 70 ohm and 80 fF a phase
cw_clk_near clk1g 0 40f
cw_clkb_near clk1g_b 0 40f
rclk clk1g clk1g_far 70
rclkb clk1g_b clk1g_b_far 70
cw_clk_far clk1g_far 0 40f
cw_clkb_far clk1g_b_far 0 40f

* near and far DQ serialisers, data held low
Xnear 0 0 0 0 0 0 0 0 clk1g clk1g_b rstb y_near clk250_near ckbuf_near ckbuf_b_near vdd_dq 0 tx_serial8
Xfar 0 0 0 0 0 0 0 0 clk1g_far clk1g_b_far rstb_far y_far clk250_far ckbuf_far ckbuf_b_far vdd_dq 0 tx_serial8

* each DQ's pre-driver input, 1 GHz route and eight launch flip-flops on clk250
cy_near y_near 0 15f
cy_far y_far 0 15f
cw_ckbuf_near ckbuf_near 0 20f
cw_ckbuf_b_near ckbuf_b_near 0 20f
cw_ckbuf_far ckbuf_far 0 20f
cw_ckbuf_b_far ckbuf_b_far 0 20f
Xlaunch_near launch_near launch_near_b clk250_near 0 vdd_bench vdd_bench 0 sg13g2_dfrbp_1 m=8
Xlaunch_far launch_far launch_far_b clk250_far 0 vdd_bench vdd_bench 0 sg13g2_dfrbp_1 m=8

* Byte reset beside the near DQ, on the 1 GHz pair ahead of its clk_buf. The
* direct variant replaces this line with a buf_8 from rstb_in, to show the
* split it prevents.
Xreset clk1g clk1g_b rstb_in rstb vdd_reset 0 reset_sync

* rstb route across the byte, 400 um at narrow width as 200 ohm and 80 fF, with the
* other six DQ's twelve dividers at its middle
cw_rstb_near rstb 0 20f
rrstb_near rstb rstb_mid 100
cw_rstb_mid rstb_mid 0 40f
Xother_dq 0 vdd_bench rstb_mid other_q other_qb vdd_bench 0 clk_div2 m=12
rrstb_far rstb_mid rstb_far 100
cw_rstb_far rstb_far 0 20f

.control
tran 10p 9n
meas tran vdd_v avg v(vdd_dq) from=0.5n to=8.5n
wrdata divider_reset.txt v(clk250_near) v(clk250_far) v(rstb) v(rstb_far) v(ckbuf_near) v(ckbuf_far)
.endc
.end
