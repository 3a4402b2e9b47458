* Forwarded-strobe receiver, clockless comparator with programmable hysteresis
.subckt strobe_rx inp inn en hyst1 hyst0 out vdd vss

* enable inverter
XMenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_enb enb vss 1f

* bias reference, about 50 uA at tt
XMpref pbias pbias vdd vdd sg13_lv_pmos w=9u l=0.3u ng=2
XRref pbias nref vss rppd w=1u l=50u
XMnref nref en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_pbias pbias vss 2f

* NMOS bias for the analog buffer
XMpn nbias pbias vdd vdd sg13_lv_pmos w=9u l=0.3u ng=2
XMnbias nbias nbias vss vss sg13_lv_nmos w=2u l=0.3u ng=2
XMnoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
cw_nbias nbias vss 1f

* preamplifier
* At the input crossing the pair sits at vdd/2 plus its Vsg, which leaves the
* tail in triode (badly so at ss_cold), so the crossing current follows the
* corner. The hysteresis codes were set with this in the loop. The pair has
* its own well tied to the tail to drop the body effect, and L = 0.2 um
* lowers the offset from length mismatch.
XMtail tail pbias vdd vdd sg13_lv_pmos w=150u l=0.3u ng=20
XMinp xp inp tail tail sg13_lv_pmos w=48u l=0.2u ng=8
XMinn xm inn tail tail sg13_lv_pmos w=48u l=0.2u ng=8
cw_tail tail vss 1f

* latch diodes, 14 unit fingers of 0.3/0.26 um
* L = 0.26 um lowers the latch share of the offset at some cost in speed.
XMap xp xp vss vss sg13_lv_nmos w=4.2u l=0.26u ng=14
XMam xm xm vss vss sg13_lv_nmos w=4.2u l=0.26u ng=14

* latch cross-coupled, 19 fingers always on
XMbp xp xm vss vss sg13_lv_nmos w=5.7u l=0.26u ng=19
XMbm xm xp vss vss sg13_lv_nmos w=5.7u l=0.26u ng=19

* hysteresis segments, 1 and 2 fingers
* Switches are three times the segment width so that their drop does not
* degenerate the segment and flatten the code steps.
XMb0p xp xm s0p vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMb0m xm xp s0m vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XS0p s0p hyst0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS0m s0m hyst0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb1p xp xm s1p vss sg13_lv_nmos w=0.6u l=0.26u ng=2
XMb1m xm xp s1m vss sg13_lv_nmos w=0.6u l=0.26u ng=2
XS1p s1p hyst1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XS1m s1m hyst1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
cw_xp xp vss 2f
cw_xm xm vss 2f

* analog buffer
XMbtail btail nbias vss vss sg13_lv_nmos w=36u l=0.3u ng=6
XMbip dmir xp btail vss sg13_lv_nmos w=6u l=0.13u ng=2
XMbim a xm btail vss sg13_lv_nmos w=6u l=0.13u ng=2
XMmird dmir dmir vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMmiro a dmir vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
cw_dmir dmir vss 1f
cw_btail btail vss 1f

* hold a high while disabled
XMaoff a en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
cw_a a vss 1f

* CMOS buffer
* The NMOS is wider than the PMOS to move the threshold down. The mirror
* pulls a up later than the pair pulls it down, and the lower threshold
* evens out the duty cycle.
XMop out a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMon out a vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends strobe_rx
