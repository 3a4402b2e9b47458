* DQ serialiser, 8 x 250 Mb/s to 2 Gb/s
.subckt tx_serial8 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb y clk250 ckbuf ckbuf_b vdd vss

* Phase plan. Each mux gets d0 and d1 launched on a rising edge of its own
* clock and sends d0 in the low half that follows, then d1 in the next high
* half. clk500 toggles on the rising edge of ckbuf and clk250 on the rising
* edge of clk500, so every stage's data settles one divider and one mux delay
* after a rising edge of the next stage's clock, half a period before it is
* selected. The tightest path is the 2:1 stage, where the first divider and a
* 4:2 mux must settle within the 500 ps before ckbuf falls. Bits leave y in
* the order d0, d1, ... d7.

* clocks
Xbuf ck ckb ckbuf ckbuf_b vdd vss clk_buf
Xdiv500 ckbuf ckbuf_b rstb clk500 clk500_b vdd vss clk_div2
Xdiv250 clk500 clk500_b rstb clk250i clk250i_b vdd vss clk_div2

* Kit buffer for the eight launch flip-flops, placed after the 8:4 muxes' own
* clock so that the flip-flops launch later than the muxes switch (hold margin).
Xck250 clk250 clk250i vdd vss sg13g2_buf_4

* 8:4
Xm84a d0 d4 clk250i clk250i_b s0 vdd vss ser_mux2
Xm84b d2 d6 clk250i clk250i_b s1 vdd vss ser_mux2
Xm84c d1 d5 clk250i clk250i_b s2 vdd vss ser_mux2
Xm84d d3 d7 clk250i clk250i_b s3 vdd vss ser_mux2

* 4:2
Xm42a s0 s1 clk500 clk500_b e0 vdd vss ser_mux2
Xm42b s2 s3 clk500 clk500_b e1 vdd vss ser_mux2

* 2:1
Xm21 e0 e1 ckbuf ckbuf_b y vdd vss ser_mux2_hr

* routes, 15 to 40 um each
cw_clk500 clk500 vss 6f
cw_clk500_b clk500_b vss 6f
cw_clk250i clk250i vss 8f
cw_clk250i_b clk250i_b vss 8f
cw_s0 s0 vss 3f
cw_s1 s1 vss 3f
cw_s2 s2 vss 3f
cw_s3 s3 vss 3f
cw_e0 e0 vss 3f
cw_e1 e1 vss 3f
.ends
