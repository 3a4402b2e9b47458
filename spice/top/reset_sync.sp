* Byte reset synchroniser for the clk_div2 chains of the eight DQ
.subckt reset_sync clk clkb rstb_in rstb vdd vss

* Two kit flip-flops on clk. rstb_in clears both at once, and the release
* walks through them, so the second has a whole period to resolve the first.
* clk_div2 takes its first rising edge only if rstb rose 210 ps (ff_cold) to
* 410 ps (ss_hot) before it, so we launch on the rising edge of the 1 GHz pair
* ahead of the DQ clk_buf, and rstb lands 270 to 480 ps from that limit. A
* launch on the falling edge came within 60 ps of it at ff_cold.
Xsync1 sync1 sync1_b clk vdd rstb_in vdd vss sg13g2_dfrbp_1
Xsync2 sync2 sync2_b clk sync1 rstb_in vdd vss sg13g2_dfrbp_1

* the same two clock pins on clkb, to keep the 1 GHz pair balanced
Xload1 load1 clkb vdd vss sg13g2_inv_1
Xload2 load2 clkb vdd vss sg13g2_inv_1

* Byte rstb: 16 clk_div2 rstb inputs of about 2.4 fF and 400 um of route,
* about 120 fF. buf_8 keeps the far end within about 13 ps of the near end;
* the near-far spread must stay far inside the margin above.
Xdrive rstb sync2 vdd vss sg13g2_buf_8

cw_sync1 sync1 vss 1f
cw_sync2 sync2 vss 1f
.ends
