* Slicer: NMOS StrongARM with a bounded tail kick, PMOS pair on the latch nodes, driven SR output
.subckt slicer inp inn clk q qb vdd vss copies=1

* NMOS pair and clocked tail
* The pair is sized for offset; its gain of about 5 onto the mid nodes divides the latch's mismatch.
Xtail tail clk boost vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; passes the kick, gate on clk to open with it
Xinput_p mid_p inp tail vss sg13_lv_nmos w=16u l=0.22u ng=8 ; 2.1 mV sigma from the kit's 3.9 mV um
Xinput_n mid_n inn tail vss sg13_lv_nmos w=16u l=0.22u ng=8 ; matched to input_p

* common-mode paths of the mid nodes
* The bleeders let the latch nodes fall at the low codes, where the NMOS pair is nearly off and the
* PMOS pair sets the decision. The sinks come in about two gate delays later, once the pair has
* integrated, carry the latch current to vss and clamp the mid nodes when a full-swing data edge
* pulls them below vss.
Xbleed_p mid_p clk vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak, a few tens of uA against the pair's hundreds
Xbleed_n mid_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ; matched to bleed_p
Xsink_p mid_p clk_late vss vss sg13_lv_nmos w=2u l=0.13u ; holds mid_p above -0.2 V on a 1.26 V data edge
Xsink_n mid_n clk_late vss vss sg13_lv_nmos w=2u l=0.13u ; matched to sink_p

* cross-coupled latch
Xlatch_np set_b reset_b mid_p vss sg13_lv_nmos w=2u l=0.15u ; 7.1 mV sigma alone, divided by the pair's gain
Xlatch_nn reset_b set_b mid_n vss sg13_lv_nmos w=2u l=0.15u ; matched to latch_np
Xlatch_pp set_b reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; half the NMOS, conducts only late in regeneration
Xlatch_pn reset_b set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; matched to latch_pp

* PMOS pair on the latch nodes, for the low VREF codes
* A higher inp starves set_b, so set_b still falls first. At code 63 the pair is off.
Xptail ptail clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; on with the evaluation, from the small clk_b inverter
Xin_pp set_b inp ptail vdd sg13_lv_pmos w=2u l=0.2u ; 0.8 V of drive at code 0, small for the latch node load
Xin_pn reset_b inn ptail vdd sg13_lv_pmos w=2u l=0.2u ; matched to in_pp

* precharge while clk is low
* The equalizer stops a slow precharge of the last decision's low node from tilting the next
* decision (it took a 50 mV decision the wrong way at ss_hot, code 63, without it).
Xpre_sp set_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; with the equalizer, done within 300 ps at ss_hot
Xpre_rp reset_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; matched to pre_sp
Xpre_mp mid_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; also charges the tail through the pair
Xpre_mn mid_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; matched to pre_mp
Xequal set_b clk reset_b vdd sg13_lv_pmos w=0.4u l=0.13u ; small, the nodes are already close

* internal clocks
Xclk_p clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; light load, so clk_b and clk_late stay fast
Xclk_n clk_b clk vss vss sg13_lv_nmos w=0.4u l=0.13u
Xlate_p clk_late clk_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; drives the sinks and the boost hold
Xlate_n clk_late clk_b vss vss sg13_lv_nmos w=1u l=0.13u ; turns the sinks off early in precharge

* bounded tail kick
* The kick inverter falls with clk, so the kick meets the charge that the pair draws as the tail
* opens and reaches only about -0.16 V at ss_cold. clk_late then holds boost at vss, so the tail
* and the latch nodes never sit below vss for the rest of the evaluation and the stress stays near
* VDD plus the kick (1.30 V at ss_cold, 1.33 V at ff_cold).
Xkick_p kick clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; recharges the MIM within the precharge
Xkick_n kick clk vss vss sg13_lv_nmos w=1.2u l=0.13u ; kicks within about 60 ps of clk at ss_cold
* ngspice does not multiply the kit's MIM by an instance's m, so an instance that stands for several
* slicers (m=7) passes their number as copies to keep its boost charge. About 30 fF.
Xboost boost kick cap_cmim w=4.5u l={4.5u*copies}
Xboost_reset boost kick vss vss sg13_lv_nmos w=1u l=0.13u ; clears the upward kick as clk falls
Xboost_hold boost clk_late vss vss sg13_lv_nmos w=2u l=0.13u ; ends the kick, carries the tail current

* output stage
* Each output is driven up from its own latch node and down through an inverter from the other
* one, so q moves as early on a 0 decision as on a 1. The keepers hold both outputs through
* precharge and are too weak to slow a decision.
Xset_p set set_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; trips high, near 0.6 VDD
Xset_n set set_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; stays off through the common-mode dip
Xreset_p reset reset_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; matched to set_p
Xreset_n reset reset_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; matched to set_n
Xq_up q set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; capture flip-flop and wire, about 5 fF
Xq_down q reset vss vss sg13_lv_nmos w=1u l=0.13u ; rise and fall of q within 10 ps at ss_cold
Xqb_up qb reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; qb as q, so both latch nodes see the same load
Xqb_down qb set vss vss sg13_lv_nmos w=1u l=0.13u
Xkeep_qp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum size, little coupling from the other output
Xkeep_qn q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xkeep_qbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xkeep_qbn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u

* estimated wiring
cw_tail tail vss 1f
cw_boost boost vss 1f
* MIM bottom plate to substrate, about 10% of 30 fF, plus route
cw_kick kick vss 3f
cw_clk_b clk_b vss 1f
cw_clk_late clk_late vss 1f
cw_ptail ptail vss 1f
cw_mid_p mid_p vss 1f
cw_mid_n mid_n vss 1f
cw_set_b set_b vss 1f
cw_reset_b reset_b vss 1f
cw_set set vss 1f
cw_reset reset vss 1f
cw_q q vss 2f
cw_qb qb vss 2f
.ends slicer
