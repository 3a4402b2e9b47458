* Forwarded-strobe receiver, clockless comparator with programmable hysteresis
.subckt strobe_rx inp inn en hyst1 hyst0 out vdd vss

* control inverters
XMenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMh0n h0b hyst0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMh0p h0b hyst0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMh1n h1b hyst1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMh1p h1b hyst1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bias reference, about 47 uA at tt
* The loop holds Vgs of XMref across XRref. XMref carries XMpfb's 44 uA and the
* start-up leak's 18 uA, 23 uA/um with L = 1 um, where the reference stays
* within 46 to 49 uA from -40 to 125 C, and the slow corner's high Vgs meets
* the wcs resistor.
XMpref pref pref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMpfb nfb pref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMref nfb nref vss vss sg13_lv_nmos w=2.7u l=1u ng=1
XMfol pref nfb nref vss sg13_lv_nmos w=40u l=1u ng=4 $ low Vgs keeps XMpfb out of triode at ss_cold
XRref nref vss vss rppd w=1u l=50u

* start-up and power-down
* The leak lifts nfb out of the zero-current state and is on only while
* enabled. At 0.3/1 um, with the drawn wiring, the preamplifier tail came up
* only after 21 ns at ss_hot, past the wake-up window, so it is four times wider.
XMleak nfb enb vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMpoff pref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMfoff nfb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMroff nref enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail bias, 104 uA into the tail diode
* The tail gate is not hung on pref. Charged by the 43 uA reference alone, it
* took about 18 ns to come up at ss_cold, past the wake-up window, so it has
* its own diode fed with about twice the reference.
XMpt ntail pref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMnt ntail ntail vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMtoff ntail enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnt2 ptail ntail vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XMptd ptail ptail vdd vdd sg13_lv_pmos w=29u l=0.3u ng=5
XMpoff2 ptail en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* buffer bias
* The buffer tail must come up after the preamplifier tail. With both latch
* nodes still high, a buffer that starts first pulls a low and out gives a
* false edge, so its gate is fed through about 40 kohm.
XMpn nbias pref vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XMnbias nbias nbias vss vss sg13_lv_nmos w=2u l=0.3u ng=2
XMnoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRslow nbias nbuf vss rppd w=1u l=154u
XMbufoff nbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* input attenuators, 2/3 with 4.9 kohm to ground
* They bring the pair's gates from vdd/2 down to about 0.4 V, which leaves the
* tail 0.21 V at ss_cold. Pad-referred hysteresis and offset are the
* internal ones times 1.5. C1 carries the edge, because the pair's gates and
* the kickback caps make the lower leg far larger than C2 alone. The switch
* opens the divider while disabled, so a parked line draws no current.
XR1p inp gp vss rppd w=4u l=25u
XR2p gp bp vss rppd w=4u l=50u
XC1p inp gp cap_cmim w=15u l=15u
XC2p gp vss cap_cmim w=5u l=5u
XSp bp en vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XR1m inn gm vss rppd w=4u l=25u
XR2m gm bm vss rppd w=4u l=50u
XC1m inn gm cap_cmim w=15u l=15u
XC2m gm vss cap_cmim w=5u l=5u
XSm bm en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* preamplifier, 480 uA tail
* The pair has its own well tied to the tail. It is wide for a high gm/I,
* which keeps the mirror and latch mismatch small when referred to the input.
XMtail tail ptail vdd vdd sg13_lv_pmos w=144u l=0.3u ng=24
XMinp dp gp tail tail sg13_lv_pmos w=96u l=0.3u ng=24
XMinn dm gm tail tail sg13_lv_pmos w=96u l=0.3u ng=24

* kickback feed-forward
* Each gate drives the opposite mirror node. The caps are larger than the
* pair's Cgd, so they more than cancel the kickback and push the falling
* mirror node down, which would otherwise decay on its own diode current.
* They took the delay at tt from 473 to 293 ps when they were added.
XNp gp dm cap_cmim w=16u l=16u
XNm gm dp cap_cmim w=16u l=16u

* mirrors into the latch
* A PMOS latch fed by NMOS mirrors keeps its hysteresis over the corners. An
* NMOS latch on the pair's drains lost about half of it at ff_hot, where its
* threshold falls to 0.2 V and the off cross device conducts before the on
* one saturates. The mirrors were the largest share of the offset, but at
* L = 1 um they were too slow for the wake-up check at ss_cold. The outputs
* are 1.5 times the diodes, because the latch nodes carry about 22 fF of drawn
* wiring each, 4.5 fF of it between them.
XMdp dp dp vss vss sg13_lv_nmos w=12u l=0.6u ng=8
XMdm dm dm vss vss sg13_lv_nmos w=12u l=0.6u ng=8
XMop xm dp vss vss sg13_lv_nmos w=18u l=0.6u ng=12
XMom xp dm vss vss sg13_lv_nmos w=18u l=0.6u ng=12

* mirror bleed, about 30 uA each
* While the pair is parked the off mirror diode falls to 0 V, and charging it
* back through threshold made the first edge after parking take 1.5 ns at
* ss_cold. The bleed holds it near threshold.
XMlp dp ptail vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
XMlm dm ptail vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2

* latch diodes, 14 fingers of 0.6/0.13 um
* Minimum length keeps the latch's own capacitance small beside the wiring.
* At 0.26 um the delay at tt was 420 ps. The short latch is now the largest
* share of the offset and of the hysteresis spread under mismatch.
XMap xp xp vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=14
XMam xm xm vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=14

* latch cross-coupled, always on
XMbp xp xm vdd vdd sg13_lv_pmos w=10.75u l=0.13u ng=14
XMbm xm xp vdd vdd sg13_lv_pmos w=10.75u l=0.13u ng=14

* hysteresis segments
* Each 0.36 um of cross-coupled width adds about 7 mV at the pads. Switches
* are wide so that their drop does not flatten the steps.
XMb0p xp xm s0p vdd sg13_lv_pmos w=0.36u l=0.13u ng=1
XMb0m xm xp s0m vdd sg13_lv_pmos w=0.36u l=0.13u ng=1
XS0p s0p h0b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XS0m s0m h0b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMb1p xp xm s1p vdd sg13_lv_pmos w=0.72u l=0.13u ng=2
XMb1m xm xp s1m vdd sg13_lv_pmos w=0.72u l=0.13u ng=2
XS1p s1p h1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XS1m s1m h1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1

* analog buffer
* The mirror is 6 um wide to pull a up sooner. At 3 um the duty-cycle error
* was 35 ps at ss_cold with the drawn wiring.
XMbtail btail nbuf vss vss sg13_lv_nmos w=36u l=0.3u ng=6
XMbip dmir xp btail vss sg13_lv_nmos w=6u l=0.13u ng=2
XMbim a xm btail vss sg13_lv_nmos w=6u l=0.13u ng=2
XMmird dmir dmir vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMmiro a dmir vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4

* hold a high while disabled
XMaoff a en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* CMOS buffer
* The NMOS is wider than the PMOS to move the threshold down. The mirror
* pulls a up later than the pair pulls it down, and the lower threshold
* evens out the duty cycle.
XMop2 out a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMon2 out a vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends strobe_rx
