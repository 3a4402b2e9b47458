* SST push-pull pad driver, eight segmented legs
.subckt tx_driver din park oe leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 pad vdd vss

* park inversion
Xparkb_n parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
Xparkb_p parkb park vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static
cw_parkb parkb vss 1f

* data gated by park
* The din devices stop at 2.3 um, which holds din under 10 fF for the half-rate mux.
Xgate_dp dpb din vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1
Xgate_pp dpb parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static input
Xgate_dn dpb din gate_mid vss sg13_lv_nmos w=2.3u l=0.13u ng=1
Xgate_pn gate_mid parkb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ stack partner
cw_dpb dpb vss 2f

* data buffer
Xbuf_p dp dpb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ 16 leg gates, about 160 fF
Xbuf_n dp dpb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 16 leg gates, about 160 fF
* dp runs past all eight legs, about 100 um
cw_dp dp vss 20f

* Every leg is one unit of about 350 ohm, of which the rppd carries about 255 ohm.
* Its NAND turns the pull-up on through a stacked 2 um pair and off through a single
* 4 um device, and its NOR mirrors that for the pull-down, so each leg breaks before
* it makes.

* oe gates only the static leg enables, so din to pad keeps its devices and timing. With oe
* low both halves of every leg are off whatever din and park are, and the pad floats.

* leg 0
Xlegb0_nl legb0 leg0 legb0_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static, stacked
Xlegb0_no legb0_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series pull as one 0.5 um device
Xlegb0_pl legb0 leg0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static
Xlegb0_po legb0 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static
Xlegon0_n leg_on0 legb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
Xlegon0_p leg_on0 legb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ holds leg_on0 against pg0's kick
Xpu0_pd pg0 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fast pull-up turn-off
Xpu0_pl pg0 leg_on0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static input
Xpu0_nd pg0 dp pu0_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ slower turn-on
Xpu0_nl pu0_mid leg_on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack partner
Xpd0_pl pd0_mid legb0 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 $ stack partner
Xpd0_pd ng0 dp pd0_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 $ slower turn-on
Xpd0_nd ng0 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ fast pull-down turn-off
Xpd0_nl ng0 legb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static input
Xup0 out0 pg0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 $ about 95 ohm at 1.2 V
Xdn0 out0 ng0 vss vss sg13_lv_nmos w=7u l=0.13u ng=3 $ about 95 ohm at 1.2 V
Xr0 out0 pad vss rppd w=2u l=1.7u $ about 255 ohm, 73% of the leg
cw_pg0 pg0 vss 2f
cw_ng0 ng0 vss 2f
cw_out0 out0 vss 2f

* legs 1 to 7 repeat leg 0

* leg 1
Xlegb1_nl legb1 leg1 legb1_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb1_no legb1_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb1_pl legb1 leg1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegb1_po legb1 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegon1_n leg_on1 legb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlegon1_p leg_on1 legb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xpu1_pd pg1 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xpu1_pl pg1 leg_on1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpu1_nd pg1 dp pu1_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpu1_nl pu1_mid leg_on1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd1_pl pd1_mid legb1 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd1_pd ng1 dp pd1_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd1_nd ng1 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpd1_nl ng1 legb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xup1 out1 pg1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xdn1 out1 ng1 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
Xr1 out1 pad vss rppd w=2u l=1.7u
cw_pg1 pg1 vss 2f
cw_ng1 ng1 vss 2f
cw_out1 out1 vss 2f

* leg 2
Xlegb2_nl legb2 leg2 legb2_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb2_no legb2_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb2_pl legb2 leg2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegb2_po legb2 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegon2_n leg_on2 legb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlegon2_p leg_on2 legb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xpu2_pd pg2 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xpu2_pl pg2 leg_on2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpu2_nd pg2 dp pu2_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpu2_nl pu2_mid leg_on2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd2_pl pd2_mid legb2 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd2_pd ng2 dp pd2_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd2_nd ng2 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpd2_nl ng2 legb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xup2 out2 pg2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xdn2 out2 ng2 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
Xr2 out2 pad vss rppd w=2u l=1.7u
cw_pg2 pg2 vss 2f
cw_ng2 ng2 vss 2f
cw_out2 out2 vss 2f

* leg 3
Xlegb3_nl legb3 leg3 legb3_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb3_no legb3_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb3_pl legb3 leg3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegb3_po legb3 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegon3_n leg_on3 legb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlegon3_p leg_on3 legb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xpu3_pd pg3 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xpu3_pl pg3 leg_on3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpu3_nd pg3 dp pu3_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpu3_nl pu3_mid leg_on3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd3_pl pd3_mid legb3 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd3_pd ng3 dp pd3_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd3_nd ng3 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpd3_nl ng3 legb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xup3 out3 pg3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xdn3 out3 ng3 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
Xr3 out3 pad vss rppd w=2u l=1.7u
cw_pg3 pg3 vss 2f
cw_ng3 ng3 vss 2f
cw_out3 out3 vss 2f

* leg 4
Xlegb4_nl legb4 leg4 legb4_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb4_no legb4_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb4_pl legb4 leg4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegb4_po legb4 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegon4_n leg_on4 legb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlegon4_p leg_on4 legb4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xpu4_pd pg4 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xpu4_pl pg4 leg_on4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpu4_nd pg4 dp pu4_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpu4_nl pu4_mid leg_on4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd4_pl pd4_mid legb4 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd4_pd ng4 dp pd4_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd4_nd ng4 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpd4_nl ng4 legb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xup4 out4 pg4 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xdn4 out4 ng4 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
Xr4 out4 pad vss rppd w=2u l=1.7u
cw_pg4 pg4 vss 2f
cw_ng4 ng4 vss 2f
cw_out4 out4 vss 2f

* leg 5
Xlegb5_nl legb5 leg5 legb5_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb5_no legb5_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb5_pl legb5 leg5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegb5_po legb5 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegon5_n leg_on5 legb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlegon5_p leg_on5 legb5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xpu5_pd pg5 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xpu5_pl pg5 leg_on5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpu5_nd pg5 dp pu5_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpu5_nl pu5_mid leg_on5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd5_pl pd5_mid legb5 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd5_pd ng5 dp pd5_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd5_nd ng5 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpd5_nl ng5 legb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xup5 out5 pg5 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xdn5 out5 ng5 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
Xr5 out5 pad vss rppd w=2u l=1.7u
cw_pg5 pg5 vss 2f
cw_ng5 ng5 vss 2f
cw_out5 out5 vss 2f

* leg 6
Xlegb6_nl legb6 leg6 legb6_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb6_no legb6_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb6_pl legb6 leg6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegb6_po legb6 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegon6_n leg_on6 legb6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlegon6_p leg_on6 legb6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xpu6_pd pg6 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xpu6_pl pg6 leg_on6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpu6_nd pg6 dp pu6_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpu6_nl pu6_mid leg_on6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd6_pl pd6_mid legb6 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd6_pd ng6 dp pd6_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd6_nd ng6 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpd6_nl ng6 legb6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xup6 out6 pg6 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xdn6 out6 ng6 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
Xr6 out6 pad vss rppd w=2u l=1.7u
cw_pg6 pg6 vss 2f
cw_ng6 ng6 vss 2f
cw_out6 out6 vss 2f

* leg 7
Xlegb7_nl legb7 leg7 legb7_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb7_no legb7_mid oe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xlegb7_pl legb7 leg7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegb7_po legb7 oe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlegon7_n leg_on7 legb7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlegon7_p leg_on7 legb7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xpu7_pd pg7 dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xpu7_pl pg7 leg_on7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpu7_nd pg7 dp pu7_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpu7_nl pu7_mid leg_on7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd7_pl pd7_mid legb7 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd7_pd ng7 dp pd7_mid vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
Xpd7_nd ng7 dp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpd7_nl ng7 legb7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xup7 out7 pg7 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xdn7 out7 ng7 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
Xr7 out7 pad vss rppd w=2u l=1.7u
cw_pg7 pg7 vss 2f
cw_ng7 ng7 vss 2f
cw_out7 out7 vss 2f

* legs to the pad, about 50 um
cw_pad pad vss 10f
.ends tx_driver
