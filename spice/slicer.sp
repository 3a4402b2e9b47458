* Slicer: NMOS-input StrongARM with boosted tail and NAND SR latch
.subckt slicer inp inn clk q qb vdd vss copies=1

* clocked tail and input pair
* The tail source sits on boost, which is kicked below vss when clk rises. That lifts
* the pair's gate-source voltage by about 0.3 V, so inn at 0.34 V still conducts.
Xtail tail clk boost vss sg13_lv_nmos w=2u l=0.13u ng=1
Xinput_p mid_p inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
Xinput_n mid_n inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4

* cross-coupled latch
Xlatch_np set_b reset_b mid_p vss sg13_lv_nmos w=1u l=0.13u
Xlatch_nn reset_b set_b mid_n vss sg13_lv_nmos w=1u l=0.13u
Xlatch_pp set_b reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xlatch_pn reset_b set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* precharge while clk is low
* Minimum-size devices keep the clk load down, they have the whole low half-cycle.
Xpre_sp set_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xpre_rp reset_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xpre_mp mid_p clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xpre_mn mid_n clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u

* tail boost
* clk_b must rise fully and the reset device must pull boost back to vss within the
* low half-cycle at ss_cold. With a 1 um PMOS boost was left at 0.3 V and the first
* low decision after a high one was lost at VREF 0.34 V.
Xclk_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u
Xclk_n clk_b clk vss vss sg13_lv_nmos w=2u l=0.13u
* ngspice does not multiply the kit's MIM by an instance's m, so an instance that stands
* for several slicers (m=7) passes their number as copies to keep its boost charge.
Xboost boost clk_b cap_cmim w=5.16u l={5.16u*copies}
Xboost_reset boost clk_b vss vss sg13_lv_nmos w=2u l=0.13u

* NAND SR latch, q = 1 when set_b falls
* The feedback NMOS are wide to speed the second gate of the falling edge, and the
* feedback PMOS are small to keep the pull-up fight short.
* set_b and reset_b swing about 0.2 V below vss, so their devices sit at the bottom of the
* stacks. At the top they pushed the floating stack node to -0.35 V at ff_cold, past the
* kit's 1.6 V on the drain of the device above.
Xq_ps q set_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
Xq_pf q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xq_nf q qb q_stack vss sg13_lv_nmos w=1.5u l=0.13u
Xq_ns q_stack set_b vss vss sg13_lv_nmos w=0.8u l=0.13u
Xqb_pr qb reset_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
Xqb_pf qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xqb_nf qb q qb_stack vss sg13_lv_nmos w=1.5u l=0.13u
Xqb_nr qb_stack reset_b vss vss sg13_lv_nmos w=0.8u l=0.13u

* estimated wiring
cw_tail tail vss 1f
cw_boost boost vss 1f
* MIM bottom plate to substrate, about 10% of 40 fF, plus route
cw_clk_b clk_b vss 5f
cw_mid_p mid_p vss 1f
cw_mid_n mid_n vss 1f
cw_set_b set_b vss 1f
cw_reset_b reset_b vss 1f
cw_q q vss 2f
cw_qb qb vss 2f
.ends slicer
