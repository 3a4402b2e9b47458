Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the corner named.

Interposer model
----------------

``pi`` is not defined in ngspice ``.param`` expressions, so the skin and dielectric corner
frequencies are written as numbers.

Crosstalk read at 1 GHz first failed because near- and far-end crosstalk are exactly zero at 0 Hz
and the dB conversion ran over the whole sweep. The magnitude is now interpolated first and
converted only at the frequency asked for.

A 0 to 40 GHz AC sweep cut S21 off while it was still at -8 dB, and the pulse response rebuilt
from it differed from the transient one by 0.83% of the peak. Sweeping to 80 GHz in 50 MHz steps
brings it to 0.29%.

Driver and pad
--------------

The first pre-driver turned each output device on faster than it turned the other off, so both
legs conducted for a moment. Turn-off now goes through one wide device and turn-on through a
narrower stacked pair, so every leg breaks before it makes.

A larger final pre-driver buffer made the driver slower, because ``din`` is held to about 10 fF
and its first gate then had to drive the larger stage.

The AC operating point of the return-loss bench hit a singular matrix at the fast corners.
``.option rshunt`` did not help, and a ``.nodeset`` on each driver's data node fixed it.

Serialiser
----------

The divider toggled when its reset was released while the clock was high, because the slave took
the master's value. The master is now cleared during reset too.

Three-high reset stacks in the divider's slave latch gave 32 ps of q/qb skew. With the master
cleared the stacks are not needed, and removing them with a larger slave PMOS brought it to 24 ps.

The 2:1 mux had 18.7 ps of duty-cycle distortion. Its tri-state PMOS went from 3 to 4 um and its
output NMOS from 2 to 2.6 um, giving 9 ps.

The 8:1 bench took over ten minutes for 98 ns with a 2 ps time step. A 50 ps output step with
reltol 2e-3 runs it in about two minutes.

Byte reset
----------

The divider reset was first launched on the falling edge of the 1 GHz clock, half a period ahead
of the dividers' rising edges. ``clk_div2`` toggles on its first rising edge only if ``rstb`` rose
211 ps (``ff_cold``) to 410 ps (``ss_hot``) before it, because its master charges through a
three-high PMOS stack that was off during reset, and the flip-flop and ``buf_8`` take 320 to
450 ps. A falling-edge launch landed 58 ps from that boundary at ``ff_cold``. Launched on the
rising edge of the DQ's buffered clock it kept 441 ps at ``ff_cold`` but only 140 ps at
``ss_hot``. The synchroniser now runs on the 1 GHz pair ahead of the DQ clock buffers, which
launches 70 to 130 ps earlier and keeps 270 to 476 ps at the five corners.

Released directly, a divider whose ``rstb`` rises at the boundary goes metastable, and its first
``clk250`` edge comes 100 to 300 ps late rather than a clean cycle late (4.118 to 4.256 ns against
3.947 and 4.936 ns either side of it at tt).

Slicer
------

The first cut was an NMOS-input StrongARM that did not regenerate within 500 ps at ``ss_cold``
with a 0.6 V input common mode and 50 mV of overdrive, because its latch current flows through an
input pair with only about 0.6 V of gate drive. It was replaced for a while by a complementary
dynamic preamplifier with a NOR latch. That departs from the StrongARM that the specification
names, so it was not kept.

The plain StrongARM did not decide at all with the data at 0.05 V against a VREF of 0.34 V at tt.
An NMOS at 0.34 V of gate drive carries about 0.3 uA/um, and a wider pair only adds drain
capacitance. Precharging the intermediate nodes through NMOS devices, and forward body bias, did
not help either. The fix is a boosted tail: the tail source sits on a 40 fF MIM capacitor that an
internal clock inverter kicks to about -0.3 V when the clock rises. The first boost (20 fF, a
0.3 um reset device) reached only -0.17 V and was too late, and at ``ss_cold`` a 1 um inverter
PMOS left the boost node unreset, so the first low decision after a high one was lost. 40 fF with
a 2 um reset device and a 2 um inverter PMOS fixed both.

Without the intermediate-node precharge, the data edge and the falling clock coupled the tail and
the intermediate nodes to -0.28 V, and the latch regenerated during precharge. The usual precharge
devices were put back.

The overdrive search first printed the end of its range (300 mV) where every point had failed.
It now prints no figure and raises a flag in that case.

In the byte, sixteen slicers share one VREF. Data edges couple through the floating tails of the
slicers in precharge (about 0.8 fC a slicer and edge), and a 0 decision draws about 1.3 fC more
from ``inn`` than a 1. Splitting the tail per side cut the spread by 40% in a hand model but lost
the 0.34 V VREF decision at ``ss_cold`` and overstressed devices, so it was dropped; the DAC was
made stiffer instead (VREF DAC below).

The ``m=7`` slicer pair of the byte first kept one 40 fF boost capacitor for seven times the
devices, because ``m`` does not multiply the kit's MIM. At ``ff_cold`` its tail never went below
ground, the latch stalled for a whole evaluation, and a data edge kicked ``mid_p`` to 1.63 V. The
``copies`` parameter scales the boost MIM.

``set_b`` swings about 0.2 V below ground and pushed the floating node of the SR latch's NAND stack
to -0.35 V, 1.60 to 1.62 V across a device at ``ff_cold``. The stacks now have the ``set_b`` and
``reset_b`` devices at the bottom (1.48 V).

At crossed corners the boost node overshoots to 1.6 to 1.7 V when ``clk_b`` rises, before the
reset device turns on, and at the cold, high-supply ``wcs`` corners the kick also reaches -0.35 V.
A diode clamp on the boost node cut the warnings at ``sf`` from 1594 to 100, and a 20% smaller
boost MIM left 66, but both lost the 0.34 V decision at ``ss_cold``, which is on a knife edge (a
kick about 4% smaller fails). Both were reverted (first attempt at the crossed corners).

The second attempt went after the need for kick rather than the kick, and was not kept. At
``ss_bcs_hot``, and at ``ss_cold`` with a 10% smaller MIM, the low decision at 0.34 V was lost because ``q`` fell 327 to
336 ps after the clock, past the capture flip-flop on the opposite edge (about 320 ps), and 160 ps
of that went to the two NAND stages after ``reset_b``. Each output got a direct pull-down,
driven by an inverter on the opposite latch node, so ``q`` falls in parallel with ``qb`` rising.
A 2 um PMOS diode clamp on the boost node was tried too. At -40 °C it sat far below threshold and
moved the boost minimum at ``sf_cold_high`` by 3 mV, yet cost 3 ps at ``ss_cold``, so it was
dropped.

Precharging ``mid_p`` and ``mid_n`` through NMOS to about VDD - Vt puts the latch NMOS at threshold
when the clock rises and cut the slow low decision from 336 to 295 ps. On its own it left the
winning ``set_b`` below ground until the falling clock coupled it lower still (1.68 V from VDD,
1171 warnings at ``sf_cold_high``), so two small devices on the new inverters pulled boost back to
ground once either latch node has fallen. The boost MIM then went from 40 to 24 fF. The boost
minimum barely follows the MIM (a 50% smaller MIM moved it only from -0.395 to -0.334 V at
``sf_cold_high``, because the peak comes before the pair draws the charge), while the slow
decision does (50% took ``ss_bcs_hot`` to 315 ps), so 24 fF was chosen: 286 ps at ``ss_bcs_hot``
and a 1.536 V peak at ``sf_cold_high``. The kick still grows with supply (-0.330 and -0.355 V at
1.14 and 1.26 V, ``sf``, -40 °C). The crossed corners were met by lower stress and a lower need
for kick, with 44 mV left to the 1.58 V flag.

In the slicer bench this circuit made every decision with no warning at all fifteen corners, the
byte bench's slicers printed none at ``sf_cold_high``, ``ff_wcs_cold`` and ``ss_bcs_hot``, and the
lane at tt compared 152 bits with no error. In the first clean-clone CI run with it, the lane at
``ss_cold`` found no operating point (gmin and source stepping failed, then "timestep too small"
at the driver pad's diode), so the change was reverted before it could be debugged, and the
crossed-corner items stay open. The new inverter and release nodes need an operating-point seed
in the lane deck, or the precharge change must go, before it is tried again.

The memory core first captured each slicer on the opposite strobe phase, half a period after
its decision. At ``ss_cold`` with 50 mV of overdrive the slicer's output crossed mid-supply 292 ps
after its clock, and the kit flip-flop took it only until about 320 ps, so the least overdrive
that the bench printed (13.3 mV) was the flip-flop going metastable. The slicer's SR latch holds
its output through precharge, so the flip-flop now sits on the slicer's own phase and takes the
decision one period later, in the same clock edge that starts the next one. That gives the whole
period less the flip-flop's setup, and it needs the slicer's fastest clock-to-q to stay above the
flip-flop's hold. The receive latency grows by one UI.

The capture slack is read in the slicer bench at VREF codes 0, 31 and 63 with 50 mV of overdrive,
from ``q`` at mid-supply to the next rising edge of the flip-flop's clock, less the setup measured
at the corner on a short deck of the kit flip-flop (``sg13g2_dfrbp_1``). Setup and hold are the
closest data edges that keep its clock-to-q within 10% of its value with the data far away. The
flip-flop's clock has an inverter of its own, which switches about 30 ps ahead of the slicer's
more heavily loaded one, so the figure is about 30 ps short of the lane's, where both share one
net. With the same-phase capture (``signoff sim blocks --corner ss_cold``, schematic, commit
cdab7dc) the worst slack is 418 ps, at code 0 on a falling decision (383 ps clock-to-q, 588 ps to
the capture edge, 170 ps setup), and code 31 leaves 674 ps to the edge. The least overdrive of the
same run reads 1.6 mV, now that the flip-flop no longer limits it. The slicer block alone
(``python3 -m sigla.bench blocks --only slicer``, schematic) gave 589, 437, 696 and 692 ps of slack
at tt, ``ss_hot``, ``ff_cold`` and ``ff_hot``. The hold side is tightest at ``ff_cold``, where the
fastest full-swing clock-to-q less the flip-flop's hold leaves 137 ps.

With each capture flip-flop on its slicer's clock, the lane at ``ss_cold`` found no operating
point (gmin and source stepping failed, then "timestep too small" at the DQ driver pad's diode),
while the same deck with the old wiring converged. A ``.nodeset`` that starts the four capture
outputs low, as their slicers are at the operating point, lets source stepping complete. The tt
deck of that bench, rerun with it, gave the same bits, errors, latency and margin as before, and
the ``ss_cold`` deck compared 152 bits with no error and none framed off (latency 9.57 UI).

With a 50 ps step limit the slicer's byte bench printed 1745 safe-operating warnings from trial
voltages such as 4.4 V across a flip-flop; with 10 ps it printed none. The operating point's gmin
stepping prints thousands, so the count starts at the transient's first point. Batch ngspice also
runs a deck's ``.tran`` a second time after a control block that already ran it, so every such
block ends with ``quit``.

The offset bench ramps ``inp`` across VREF at code 31 one way and back, one decision a
nanosecond, first at 2 mV a decision over +-40 mV and then at 0.2 mV a decision about the coarse
trip points, and reads the input difference at the pins as the clock starts to rise. Its first
cut counted the first decision after the operating point, which came out high whatever the
input, because the boost node starts uncharged. The ramp now waits 3 ns at its start and the
decisions of the first 2 ns are not counted.

Near the trip point the decisions alternate over a band of 0.8 to 1.2 mV (tt, 30 samples),
although the input at the pins moves one way only, so a decision tilts the next one toward the
other value. Each trip point is taken at the band's far end. That leaves the offset as it is and folds
the band into the printed hysteresis (0.5 to 1.2 mV).

After the receive pad was added to the deck every mismatch sample drew new values (sample 1 went
from 15.5 to -7.3 mV at tt), so samples of two versions of a deck cannot be compared one by one.

The slicer has a systematic offset of 3.0 mV at tt. Over the 30 samples the mean is 2.5 mV and
the sigma 6.1 mV, so +15 mV lies only 2.0 sigma above the mean: the row holds on its 30 samples
at tt, but about 2% of slicers would exceed it, and at ``ff_cold`` one sample does (15.17 mV).
The systematic part comes from the unlike sources of the two inputs. Fed with VREF from 50 ohm
and a pad like the data, the nominal slicer reads 0.16 mV at tt (a scratch copy of the deck).
The bench keeps the byte's sources, because that offset is the byte's too.

The slicer bench first read its stress figure from three node pairs (``clk`` less ``boost``, and
VDD less ``set_b`` and ``reset_b``), the ones that we expected the boost to stress, with data
between 0.05 and 1.1 V. Computed from the six terminal voltages of every device over the same
runs, one run read 152 mV more (``ff_cold``, code 63, 50 mV: 1.349 V printed, 1.501 V on
``xq_nf``). The bench now writes every node of the slicer, with the devices read from
``spice/slicer.sp`` and the nets from the deck's own instance line, takes every device from
2.5 ns on and drives the full-swing data from 0 to VDD. With the data still changing at the
clock's fall it read 1.566, 1.532, 1.591, 1.562 and 1.501 V at tt, ``ss_hot``, ``ss_cold``,
``ff_cold`` and ``ff_hot`` (schematic), the worst on the precharge PMOS of ``mid_p`` (Vds) in the
full-swing run at a VREF of 0.34 V, where the kicked tail drags ``mid_p`` to -0.45 V as the clock
and the data fall together.

In the byte the next bit reaches a slicer about half a UI after its clock edge, while the latch
still regenerates, so the bench now changes its data there, always to the opposite bit. That
moved the worst device to the precharge PMOS of ``set_b`` (Vgd), which sees ``set_b`` pulled below
vss while the clock is high: 1.569, 1.505, 1.611, 1.617 and 1.550 V at the five corners, with 42
and 645 safe-operating warnings from the kit's check at ``ss_cold`` and ``ff_cold`` (schematic,
``python3 -m sigla.bench blocks --only slicer``, 2026-12-23). The same runs leave 103.4 ps at
``ss_cold`` from ``q`` at mid-supply to the clock's falling edge, worst of codes 0, 31 and 63 and
of both decisions (120.4 ps at ``ss_hot``, 217.9 ps or more elsewhere), and the least overdrive,
now also searched at codes 0 and 63, is at most 4.7 mV. At ``ss_cold`` the binding case is code 0
on a low decision: ``q`` falls 390 ps after the clock, which stays high for 494 ps at the pin. A
reading of the same deadline by hand from the slicer's waveforms, made before the bench had it,
gave 77.5 ps there; the 26 ps between the two readings has not been traced to a difference of
stimulus. The warnings count and a 1.58 V bound on
the stress were flags of the bench, which stopped the ``blocks`` bench and with it every row of
the corner. They are now a row (``slicer_soa``) and a goal of ``signoff/sigla.toml``, which
signoff judges at every corner, and their misses are open items beside ``slicer_stress`` until
the slicer is redesigned.

The least overdrive first counted a decision as right when the capture flip-flop, one period
later, took the right bit. The SR latch holds a late decision through precharge, so that search
could pass a decision that resolved after the clock fell. It now also needs ``q`` past
mid-supply on both decisions before the clock falls. On today's slicer that moved only code 0,
from 1.56 to 5.47 mV at ``ss_cold`` and from 0.78 to 1.56 mV at ``ss_hot``. The mid-swing figure
that the model takes stayed the same at the five corners (schematic, ``python3 -m sigla.bench
blocks --only slicer``, 2026-12-23).

Slicer without boost (third attempt, not taken)
-----------------------------------------------

The third attempt removed the boost altogether, with the MIM and the ``copies`` parameter. It was
an NMOS StrongARM with a clocked tail and clocked discharge of the mid nodes, a PMOS pair on
``set_b`` and ``reset_b`` for the low VREF codes (its source node precharged to VDD while the clock
is low and floating on a MOS capacitor while it is high), and outputs pulled up by 2 um PMOS from
the latch nodes against small holding inverters instead of the NAND latch. Pairs of 4 um (NMOS at
L = 0.3 um, PMOS at 0.2 um) kept the clock load at 14.9 fF and the kickback at 3.4 mV at tt, as
before. On the slicer bench (schematic, ``python3 -m sigla.bench blocks --only slicer``) it met the
stress row at every corner, 1.385 to 1.449 V, printed no safe-operating warning at the ten crossed
corners (peak 1.499 V at ``fs_cold_high``), and decided in 218 ps at tt and 309 ps at ``ss_cold``
with 50 mV at code 31. Under ``signoff sim blocks`` at ``ss_cold`` and ``ff_cold`` every row was
met (capture slack 402.7 and 686.1 ps, stress 1.421 and 1.449 V).

It was not taken, for three reasons found the same day. Its offset over the 30 mismatch samples
at tt spans -21.85 to 44.17 mV (sigma 16.1 mV, 14 samples past +-15 mV, ``signoff sim
slicer_offset --samples 30``), against -8.18 to 13.78 mV for the boosted slicer. The pairs alone
account for about 5 mV, so most of it is likely the 1 um by 0.13 um latch NMOS, whose mismatch is
no longer divided by a large boosted pair gain (not yet checked by a run of the latch alone). At
``ss_hot`` and ``ss_cold`` the latch nodes hang near 0.6 V, where Vtn plus the magnitude of Vtp is about VDD, for up
to 300 ps, so a 10 mV decision at code 0 (and at code 63 at ``ss_cold``) is not resolved before
precharge, and the offset bench finds no trip point there at all. And the lane at ``ss_cold``
found no operating point with it (source stepping failed, then "timestep too small" at the DQ
driver pad's diode), also with ``.nodeset`` on every slicer output and latch node and with
``.option rshunt=1e12``. The next attempt needs a larger latch for offset, more regeneration gain
at the slow corners and an operating-point seed that the lane accepts. Its netlist, as run::

   .subckt slicer inp inn clk q qb vdd vss
   Xtail tail clk vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2
   Xin_np mid_p inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2
   Xin_nn mid_n inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2
   Xdis_p mid_p clk vss vss sg13_lv_nmos w=1u l=0.13u
   Xdis_n mid_n clk vss vss sg13_lv_nmos w=1u l=0.13u
   Xpre_pt ptail clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
   Xcap_pt vss ptail vss vss sg13_lv_nmos w=2u l=1u
   Xin_pp set_b inp ptail vdd sg13_lv_pmos w=4u l=0.2u ng=2
   Xin_pn reset_b inn ptail vdd sg13_lv_pmos w=4u l=0.2u ng=2
   Xlatch_np set_b reset_b mid_p vss sg13_lv_nmos w=1u l=0.13u
   Xlatch_nn reset_b set_b mid_n vss sg13_lv_nmos w=1u l=0.13u
   Xlatch_pp set_b reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
   Xlatch_pn reset_b set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
   Xpre_sp set_b clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
   Xpre_rp reset_b clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
   Xpre_mp mid_p clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
   Xpre_mn mid_n clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
   Xset q set_b vdd vdd sg13_lv_pmos w=2u l=0.13u
   Xreset qb reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
   Xhold_qp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
   Xhold_qn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
   Xhold_qbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
   Xhold_qbn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
   cw_tail tail vss 1f
   cw_ptail ptail vss 1f
   cw_mid_p mid_p vss 1f
   cw_mid_n mid_n vss 1f
   cw_set_b set_b vss 1f
   cw_reset_b reset_b vss 1f
   cw_q q vss 2f
   cw_qb qb vss 2f
   .ends slicer

Slicer with a bounded kick (fourth attempt, taken)
--------------------------------------------------

The boosted slicer's stress came from a kick that grows with VDD and stays on for the whole
evaluation, so the tail and the latch nodes sat below vss while the clock was high. The fourth
attempt keeps the NMOS StrongARM and its MIM kick but bounds the kick in time and size. An inverter
driven by the clock falls with the clock edge, so the kick meets the charge that the pair draws as
the tail opens and reaches only about -0.16 V at ``ss_cold``. About two gate delays later a delayed
clock (``clk_late``) grounds the boost node, so nothing is held below vss for the rest of the
evaluation. The same delayed clock turns on two sinks on the mid nodes, which carry the latch
current and clamp the mid nodes when a full-swing data edge pulls them down. A small PMOS pair on
the latch nodes, with its tail on the inverted clock, sets the decision at the low VREF codes,
where the NMOS pair is nearly off, and weak bleeders on the mid nodes let the latch nodes fall
there. The pair went to 16 um by 0.22 um and the latch NMOS to 2 um by 0.15 um for offset, and an
equalizer between the latch nodes stops a slow precharge of the last decision's low node from
tilting the next one (without it a 50 mV decision at ``ss_hot``, code 63, came out wrong). The NAND
latch became a push-pull output stage with weak keepers, so ``q`` moves as early on a 0 decision
as on a 1.

On the slicer bench (schematic, ``python3 -m sigla.bench blocks --only slicer`` at each corner,
2026-12-23) it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ``ss_hot``
     - ``ss_cold``
     - ``ff_cold``
     - ``ff_hot``
   * - largest terminal voltage of any device (V)
     - 1.354
     - 1.312
     - 1.314
     - 1.410
     - 1.432
   * - ``q`` at mid-supply to the clock's fall, 50 mV, worst code (ps)
     - 267.7
     - 180.8
     - 178.8
     - 331.4
     - 319.0
   * - ``q`` at mid-supply to the capture edge less setup (ps)
     - 632.3
     - 483.0
     - 479.8
     - 727.2
     - 698.9
   * - least overdrive at mid-swing / code 0 / code 63 (mV)
     - 7.8 / 4.7 / 11.7
     - 0.8 / 1.6 / 21.1
     - 3.9 / 3.1 / 8.6
     - 10.9 / 7.0 / 17.2
     - 11.7 / 7.0 / 16.4
   * - kickback onto VREF (mV)
     - 6.8
     - 5.4
     - 4.8
     - 7.7
     - 9.2

No safe-operating warning was printed at any of the five corners. Over 30 mismatch samples at tt
the offset spans -5.31 to 14.05 mV (sigma 5.0 mV, ``signoff sim signoff/sigla.toml slicer_offset
--corner tt --samples 30``, 2026-12-23), inside the +-15 mV of the row but with the systematic
part of about 4 mV still in it. The least overdrive is larger than the boosted slicer's (at most
4.7 mV at codes 0, 31 and 63), because the pair is larger and the PMOS pair loads the latch nodes,
and it is small beside the 450 mV eye.

The PMOS pair's source rises with the evaluation and lifts VREF through the gates, so the byte's
sixteen slicers now move VREF's mean at the decisions by -3.75 mV at tt, -3.07 mV at ``ss_hot``,
-1.81 mV at ``ss_cold``, -3.61 mV at ``ff_cold`` and -3.28 mV at ``ff_hot`` (``vref_droop_mv``,
schematic, ``make params`` and ``python3 -m sigla.bench blocks --only vref_dac``, 2026-12-23),
against -0.82 mV at tt before. That is inside the bench's +-4 mV flag but close to it at tt, and
the model takes the figure at each corner.

A second candidate, built alongside, tied the mid nodes to the kick node through clamps and released
the boost with a slow inverter instead of ``clk_late``. It met the stress row at ``ss_cold`` and
``ff_cold`` (1.407 and 1.471 V) but left less margin everywhere (115.3 ps from ``q`` to the clock's
fall at ``ss_cold`` against 178.8 ps, and 8.6 mV of least overdrive), so it was not taken.

With this slicer the VREF settling bench lost its operating point at ``ss_cold``. With ``en`` low
the resistor string floats, VREF's idle level is set by leakage alone, and the 16 slicers' larger
input pairs made the problem too ill-conditioned for gmin and source stepping (8 slicers
converged, 16 did not, and tt converged). A ``.nodeset`` of VREF at 0.78 V, where the leakage
leaves it, lets the operating point converge to the circuit's own solution (0.776 V).

The lane bench then flagged VREF's full-scale settling with the byte's load at 58.0 ns at
``ss_cold``, over the 52 ns that the eight-word settle leaves. The step itself had settled by
about 46 ns (time constant 8.8 ns). What came later was the bench's PRBS7 pattern: the sixteen
slicers kick VREF together, and with the larger pairs that moves its one-period average by about
2.5 mV, close to the half LSB of the band. The step run is now compared with the same run held at
the final code, which carries the same pattern, and the settling is read from the difference:
45.1 ns at ``ss_cold`` (schematic, ``python3 -m sigla.bench lane --only vref_steps --corner
ss_cold``, 2026-12-23). The pattern's own movement of VREF is the spread that the ``vref_dac``
block already holds under 10 mV.

Strobe receiver
---------------

The first cut took about 500 ps from input crossing to output. The input pair's drain
capacitance, long latch devices and a PMOS-input analog buffer that switched only once a latch
node fell near 0.4 V caused it. A short-L latch, an NMOS-input analog buffer with a PMOS mirror and
a single skewed output inverter brought it to 164 ps at tt.

The low hysteresis codes came out flat. A series enable switch on the base cross-coupled devices
and channel-length modulation at L = 0.13 um pulled the effective ratio down. The base switch was
removed, the fingers made equal and the segment switches three times the segment width.

Slow ramps read the hysteresis too high, because the latch flips slowly near its fold (the error
fell only as the 2/3 power of the slope). The codes are now read from a DC sweep up and down, and
two triangles at the top code check the slope.

The top-code spread over corners did not follow n·kT/q. At a common mode of VDD/2 the tail has
only 10 to 60 mV of headroom, so the current at the crossing follows the corner, and a 28 mV top
code at tt fell to about 19 mV at ``ss_cold``. A wider pair at L = 0.2 um and codes re-centred on
the simulated spread (15, 22, 29 and 36 mV at tt) keep the top code between 25 and 37 mV at every
corner.

The offset sigma was about 5 mV, too much for +-10 mV over 30 samples, because of length
mismatch at L = 0.13 um. L = 0.2 um in the pair and 0.26 um in the latch bring it to about 2 to
3 mV, at the cost of delay, which a bias of about 1 mA partly wins back.

The lane review found the codes at 15/22/29/36 mV at tt and outside the programmable range of 10
to 30 mV, with the top code at 25.2 to 37.1 mV over corners, because at a VDD/2 input common mode
the PMOS pair's Vsg of 0.50 to 0.54 V left the tail only 26 to 144 mV. Three fixes were tried.

A first redesign replaced the PMOS pair by an NMOS pair with a PMOS latch. It met every
hysteresis row (top code 27.4 to 31.1 mV, code 0 at 9.8 mV at tt, offset -2.55 to +2.4 mV over 30
samples), but the specification asks for a PMOS-input preamplifier, so it was not kept. Its
lessons were. A Vgs/R reference at low density is strongly CTAT and fell 35% at ``ff_hot``; run
near its zero-TC density (about 15 uA/um at L = 1 um) it stays flat from -40 to 125 C, and at the
slow corners the higher Vgs lands on the ``wcs`` resistor, which cancels most of the process
spread. Every code also moved by about -0.047 mV/K with the current held flat, which a larger
cross-coupled-to-diode ratio offsets through the pair's rising I_B/g_m.

The kept design keeps the PMOS pair and moves its gates down: each input goes through a 2/3
divider of rppd resistors with MIM across both resistors, so the pair sits at about 0.4 V and the
tail keeps 0.21 V at ``ss_cold``. Hysteresis and offset at the pads are the internal values times
1.5. An NMOS switch on ``en`` opens each divider while disabled. A flat attenuator step would need
about 1.4 pF across the upper resistor and 470 fF at the input, so it is under-compensated: 85% of
an input step reaches the gates within 75 ps and the rest creeps in over about 500 ps, which makes
the hysteresis for fast edges a little larger than the DC figure, the safe direction against
ringing.

With the pair's currents mirrored into an NMOS latch, hysteresis collapsed when hot and at ``ff``
(12.5 to 18 mV at ``ff_hot`` for 30 mV at tt, 0 mV with an L = 1 um latch), because the kit's NMOS
threshold falls to 0.2 V there and the off cross-coupled device conducts before the on one
saturates. Widening or shortening the latch, cascoding the pair and subtracting a fixed current
did not help. NMOS mirrors into a PMOS latch keep the trip ratio between 1.34 and 1.47 over the
corners.

Early versions had an offset sigma of 6.25 mV at the pads: every mismatch is scaled by the pair's
I/g_m and by the attenuation, and the kit gives every instance a length error that does not shrink
with area. A wide pair, 0.6 um mirrors and 4 um wide resistors bring it to 2.9 mV. Mirrors at
L = 1 um reached 2.4 mV but took the delay at ``ss_cold`` to 1.39 ns.

The tail gate on the reference's node (about 1 pF charged by 43 uA) came up 18 ns late at
``ss_cold`` and the wake run failed; the tail has its own diode now. The analog buffer's bias must
also start after the tail, through about 40 kOhm of rppd, or the wake run shows false edges at
``ss_cold``. A mirror node whose pair side turns off decays only on its own diode current while
gate kickback holds the old state; MIM from each gate to the opposite mirror node took the delay
at tt from 473 to 294 ps. The receiver remains slower than the first cut (164 ps) and its inputs
carry about 185 fF each.

Strobe receiver layout
----------------------

These come from drawing ``strobe_rx`` with ``layout/strobe_rx.py`` and checking it with the kit's
DRC deck and signoff's LVS.

The MIM capacitors' bottom plates were open. The Metal5 tab started 0.1 um below the plate's own
Metal5, so LVS split ``gp``, ``gm``, ``dp``, ``dm`` and ``vss``. The tab now overlaps the plate.

Mirrored rows put shapes off the 5 nm grid (248 Metal2 and 248 Via1 errors) and gave vias of
0.185 or 0.195 um (V1.a). Every placement origin is snapped to 10 nm and every via centre to 5 nm.

The last contact of each guard-ring band poked out of Activ (Cnt.c). The contact rows are now
centred in the band.

Three wire stubs had to fit into about 1 um on one-finger devices. Every device footprint is now
at least 2.8 um wide, with its straps and gate strip across it.

Stacked capacitors landed their pins in one column, and two stubs of one net ended 0.33 um apart
where a capacitor pin sat off the grid (M3.b, V2.b). Each capacitor has its own tap offsets, and
stubs of one net are held 0.42 um apart unless they coincide.

The switches ``XSp`` and ``XSm`` were placed from unequal row edges, so one stub missed its pin and
left ``bm`` open. They are placed from a symmetric edge now, and the script checks that a mirrored
stub lands on its pin.

The first drawing was not symmetric (57.7 fF of wiring on ``xp`` against 50.3 fF on ``xm``). The
supply track ran beside ``xp`` only, the risers were on one side, and the mirrored one-segment
resistor had its heads swapped, which LVS accepts because resistor ends are interchangeable.
Twins now take mirrored neighbours and tracks of nets without a twin are drawn symmetric about the
axis. Shield tracks beside the matched nets brought them within 0.4% of each other but added 60 to
75 fF a node, so gaps were used instead.

The first extraction was far slower than the schematic. Its wiring was 1 to 2 fF a node in the
estimates and 27 fF on each latch node (plus 7 fF between them), 44 fF on ``dp`` and ``dm`` and
14 fF on the buffer node ``a``, so at tt the first strobe edge after parking was missed and the
delay deck, which then counted the fourth output edge against the fourth input edge, read one
period long (1407 ps). Sweeps of added capacitance showed that the latch nodes and their coupling
into the analog buffer cost most (about 2 ps a fF on ``xp`` and ``xm``, 4 ps a fF between them
and 6 ps a fF between ``a`` and ``out``), while ``dp`` and ``dm`` cost little. The kickback
capacitors were moved over the input pair, ``dp`` and ``dm`` run between the pair's rows, the gate
strips were shortened and the latch and buffer nets were routed first, which brought the latch
nodes to 22.5 and 21.8 fF and the tt delay to 365 ps. The slow corners still missed the first
edge, which the circuit change below addresses. The delay deck now lists every edge and counts a
missed one (``strobe_rx_missed_edges``, which the ``blocks`` bench holds to zero), so a miss can
no longer read as a long delay.

With the compacted wiring the slow corners still missed the first edge after parking. Probing the
wake run showed why: while the pair is parked, the off mirror diode (``dp`` or ``dm``) sits at
0 V, and charging it back through threshold against about 600 fF, mostly the feed-forward
capacitor, took 1.5 ns at ``ss_cold``. A 1:2 mirror with a doubled latch only brought the tt delay
from 470 to 437 ps, and smaller feed-forward capacitors or shorter mirrors did not move the first
edge at all. The fix is a bleed of about 24 uA into each mirror diode (``XMlp``, ``XMlm``, gated
from ``ptail`` so that it is off while disabled), which brought the first edge at ``ss_cold`` from
1.49 to 0.39 ns. A bleed gated from ``pref`` made the ``ss_hot`` wake-up fail instead. That came
from the bias start-up, which with the drawn wiring on ``tail`` and ``ptail`` brought the tail up
only after 21 ns at ``ss_hot``. The start-up leak is four times wider now and the tail is up by
16 ns.

The latch then went to minimum length, which cut 80 to 90 ps at tt (419 ps at 0.26 um, 368 ps at
0.18 um, which also failed the ``ss_hot`` wake-up). Its cross devices and hysteresis segments were
widened to keep the codes. The short latch is now the largest share of the offset: over 30
mismatch samples at tt the offset spans -6.9 to +9.3 mV, against -4.5 to +5.6 mV before. The
mirror outputs are 1.5 times the diodes (about 40 ps faster at ``ss_hot``), and the analog
buffer's mirror and the output inverter are twice as wide, which removed a duty-cycle error of 35
to 44 ps at ``ss_cold``. The receiver draws about 590 uA more at tt.

The bleed devices first went at the outer end of the latch row. That shifted every device of the
row off its grid alignment, and the inward gate pin of ``XMbp`` lost its only stub column. They
sit in the tail wells now, where they share gate and well with ``XMtail`` and touch no latch net.

The comments of ``spice/strobe_rx.sp`` had fallen behind these changes. Checked against the
operating point at tt (schematic, zero input), the reference is 47 uA rather than 43, the tail's
own diode takes 104 uA rather than 86, the tail 480 uA rather than 430 and each bleed 29.5 uA
rather than 24. The widened start-up leak stays on while enabled and adds 18 uA to ``XMref``,
which now runs at 23 uA/um rather than the 15 uA/um it was sized for. The reference still moves
only from 46 to 49 uA between -40 and 125 C at tt. The comments now give these values, and no
device changed.

Hysteresis of the present circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thesis gives the window as 2 (I_B/g_m)(α − 1)/(α + 1), with α the width of the
cross-coupled devices over that of the diodes. Here α is 1.28 at code 0 and 1.41 at the top code,
and with I_B/g_m = 0.167 V and the attenuators' 1.5 the form predicts 62 and 85 mV at the pads.
The schematic gives 10.7 and 32.3 mV. The form assumes that the latch flips when the currents
into its two nodes reach the ratio α, and this latch flips far earlier.

We took the trip points apart with a DC sweep of the circuit of ``benches/strobe_rx_hyst.sp`` on
the schematic at tt, ±60 mV in 0.1 mV steps each way at every code, with every device's current,
g_m and g_ds saved (ngspice, 2026-12-22). Each figure below is read at the last point before
``out`` switches, and the bias figures come from the balanced operating point at zero input. The
window follows

::

   W = 2 A (I_T + 2 I_b) / g_m × (1 + g_ds,in / (g_m,d + g_ds,d)) × (r − 1) / (r + 1)

where r is the ratio of the two mirror diode currents (``XMdm`` over ``XMdp`` on the way up) at
the fold.

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
     - tt
   * - A
     - pad difference over gate difference, with the bench's 50 ohm source
     - 1.493
   * - I_T
     - preamplifier tail
     - 480 uA
   * - I_b
     - bleed into each mirror diode
     - 29.5 uA
   * - g_m, g_ds,in
     - each input device at balance
     - 2.876 mS, 81.9 uS
   * - g_m,d, g_ds,d
     - each mirror diode at balance
     - 1.762 mS, 70.6 uS

The bleed adds to the current that the ratio splits. The factor with g_ds,in is the input
devices' output conductance working against the diodes' difference in drain voltage, which takes
4.3% off the pair's large-signal transconductance. Together the prefactor is 585 mV, and the
equation meets every code within 0.13 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - α
     - α_eff
     - r_L
     - m
     - r
     - W, equation (mV)
     - W, DC sweep (mV)
   * - 0
     - 1.280
     - 1.184
     - 1.101
     - 1.062
     - 1.037
     - 10.67
     - 10.69
   * - 1
     - 1.323
     - 1.207
     - 1.133
     - 1.067
     - 1.062
     - 17.59
     - 17.72
   * - 2
     - 1.365
     - 1.237
     - 1.162
     - 1.067
     - 1.089
     - 24.91
     - 24.95
   * - 3
     - 1.408
     - 1.267
     - 1.192
     - 1.068
     - 1.117
     - 32.23
     - 32.27

Three drain effects of the short devices take r from α down to 1.04 to 1.12. At the fold the high
latch node sits at 0.68 to 0.72 V and the low one at 0.45 V. The cross-coupled device that pulls
up the high node, with 0.48 to 0.52 V across it, carries 7.5 to 10% less per width than the diode
on the low node with 0.75 V, because at L = 0.13 um the current rises steeply with the drain
voltage (I/g_ds is about 2.9 V). Its current and the enabled segments' over the diode's is α_eff.
The off side is not off either. With 0.48 to 0.52 V from source to gate, the high node's diode
carries 7 to 12% of the on diode's current (ε_a) and the low node's cross device 12 to 18% (ε_b),
so the latch trips at a node current ratio r_L = (α_eff + ε_a)/(1 + ε_b). Last, the mirror outputs
sit at the latch node voltages, and the one on the high node gives 6 to 7% more current per diode
current than the one on the low node (m), so the diodes need only r = r_L/m.

The fold is where the latch's loop gain, g_m,bp g_m,bm over the product of the two nodes' other
conductances, reaches one. It is 0.96 to 0.99 at the last point before the flip, and 38 to 48%
of the high node's conductance is output conductance (cross device, segments and mirror output)
rather than the diode's g_m, which is all that the square-law analysis keeps there.

Between codes r grows by 0.62 times the step in α, so each 0.36 um of segment width adds about
7.3 mV, as the steps of 7.0 to 7.3 mV show. Every code moves by 2.9 mV for 1% of r, and code 0,
with r − 1 = 0.037, is a small difference of large ratios. Its sigma of 2.1 mV over 30 mismatch
samples of the extracted netlist at tt is a sigma of about 0.7% in r, which the minimum-length
latch and the mirror outputs easily give.

Over 30 fixed-seed mismatch samples of the extracted netlist (``signoff sim signoff/sigla.toml
strobe_offset --samples 30``, 2026-12-22) the top code spans 24.8 to 35.9 mV at tt (sigma 2.7
mV), 21.5 to 32.7 mV at ``ss_cold`` (sigma 2.65 mV) and 23.8 to 34.5 mV at ``ff_hot`` (sigma
2.85 mV). The lowest code spans 6.0 to 13.3 mV at tt (sigma 2.1 mV), 6.9 to 14.6 mV at
``ss_cold`` and 3.6 to 10.1 mV at ``ff_hot``, where 6 of the 30 samples fall below 5 mV. The
specification's 5 to 15 mV for the lowest code applies at tt only, so ``ff_hot`` is not
judged, but the lowest code has little margin there.

Strobe delay line
-----------------

Eight unit loads on one node did not settle within the 500 ps half period at ``ss_hot``, so the
steps sagged from 15.6 to 10.7 ps. A node now carries at most four loads.

A loaded node's slow edge raised the step of the next node's loads (12.6 to 16.2 ps at tt). Every
loaded node is now followed by an unloaded inverter.

The first fine-code layout moved units between the rising and the falling node on some code steps,
which gave a largest step of 1.19 times the mean at ``ss_hot`` and 1.27 at ``ff_hot``. The fine
code now puts ceil(c/2) units on one node and floor(c/2) on the other, so every step adds exactly
one unit. The largest step is still 1.16 times the mean at ``ff_hot``, because the step grows from
the first to the fourth unit on a node.

Half-size units for the lowest bit came out at 0.62 of a unit each, because minimum-width
junctions and gate edges do not scale with width. They were dropped.

The transient failed with a NaN at ``ss_cold`` under the default sparse solver. Both delay-line
decks set ``.option klu``.

A 1 GHz run for each of the 64 codes took too long. The sweep is now one transient with an
isolated 500 ps pulse per code and a 10 ps step limit (steps agree with an 8 ps run to 0.12 ps).

A single code step with the strobe running swallowed strobe pulses at the slow corners. The fine
loads of every code sat in one module at the head of the line, so a step across a coarse boundary
such as 55 to 56 took seven units off the head while a coarse module further down took eight.
The edges between the two when the code changed saw only one of the changes, and the phase
between them and the next edge came out seven or eight units short, about 110 ps at ``ss_hot``.
The loaded line then narrowed that phase at every stage until it vanished, and one high and one
low phase went with it. Down-steps lost pulses as well as up-steps. The isolated pulses of the
sweep could not show this. The ``delay_steps`` bench steps the code once across each boundary from
7/8 to 55/56, five times up and five times down at ten phases 0.1 period apart, and counts the
phases at the buffer's output. On the old line it read 14 phases over 1.5 nominal phases and 4
under half of one at ``ss_hot`` (narrowest 177 ps), and 2 short ones at ``ss_cold`` (171 ps),
with none at tt or the fast corners (schematic, ``signoff sim signoff/sigla.toml delay_steps``,
2026-12-24).
The fix was to give each module its own share of the fine code. Module k counts the fine bits
while code[5:3] equals k, through an aoi21 and an inverter for each fine bit, and keeps all its
units above that, so every code step adds or removes one unit in one module. That took the line
from 224 to 524 devices. The bench then reads no long or short phase at any corner.

The first decode of that fix used minimum-size gates. The head module's switches then settled
more than 300 ps after a code bit at ``ss_cold``, while the sweep's pulse came 100 ps after the
code change, so codes 1 to 8 read steps from -7 to 37 ps. The coarse decode's outputs and the
delayed fine bits now drive their gates at the line's stage size, and the sweep waits 500 ps
after each change. The first-level decode gates were still weak, and the nor3 of ``a0`` rose
through three 0.3 um PMOS in series. So on the step from 8 to 7 the fine bits reached module 1
well before ``a0`` fell, module 1's seven fine units were switched on for about 100 ps, and one
phase came out at 379 ps against about 465 ps at ``ss_hot``. Every decode gate now has about the
drive of the 0.6/1.2 um inverter after it. The narrowest phase is then 437, 446, 463, 478 and
484 ps at ``ss_hot``, ``ss_cold``, tt, ``ff_cold`` and ``ff_hot``, with no long or short phase
(schematic, ``signoff sim signoff/sigla.toml delay_steps`` at each corner, 2026-12-24). Steps
inside modules (0/1, 1/2, 3/4, 27/28, 45/46, 51/52 and 62/63), which the bench does not run, gave
435 ps or more at ``ss_hot`` in the same deck run by hand.

Strobe buffer
-------------

With the byte's load on both phases (eight slicer clocks, eight capture flip-flops and 400 um of
route, about 260 fF a phase), the delay line and buffer found no operating point at ``ss_cold``,
and at tt gmin stepping passed through a singular matrix at a switched load's floating node
(``xdelay.t29``). Tying the flip-flops' data to a rail helped once, but a resize broke it again.
The strobe decks now start from power-up with ``uic``, and the measurements skip the first segment.

``m=7`` on a subcircuit multiplies its MOSFETs but not the kit's ``cap_cmim`` inside it (40.8 fC
drawn at both m=1 and m=7 at tt, against 16.3 and 114 fC for a MOSFET). The slicer takes a
``copies`` parameter that scales its boost capacitor, and every ``m=7`` slicer instance passes
``copies=7``.

The first buffer (4/9 um into 16/36 um) gave a 54.7 ps far-pin edge at ``ss_cold``, and the
second (5/11 into 20/44) 57.5 ps at ``ss_hot``, which is the worst corner for the edge. The kept
sizes (6/13 into 24/52) give 46.6 and 53.7 ps against the 60 ps budget. The first stage stays at a
quarter of the output stage because the delay line's small output inverter gives the buffer an
80 to 100 ps edge at the slow corners.

The load doubled the sweep's CPU time (4 min at tt, 6 min at ``ss_hot``). A 20 ps step limit
saved a quarter but moved the delays by 18 ps and the steps by up to 2 ps, so the 10 ps limit
stays and the sweep runs as two halves (``code5`` low and high) in parallel.

The falling-edge table was read on the falling edge of ``dqs_d``, which clocks no slicer. It is now
read on the rising edge of ``dqs_d_b``, which clocks the odd slicer.

VREF DAC
--------

Each code's operating point took about a thousand Newton iterations, because of the NAND3 stacks
in the decoder, and then fell back to gmin stepping. ``option noopiter`` in the three decks brings
the 64-code table to about 70 s.

A full-scale code step settled in 52 ns at tt with 100 ohm units. The string's Thevenin
resistance dominates, so the units went to 66 ohm with the end switches scaled to stay under 0.07%
of the string (36.7 ns at tt). Larger tap gates made it worse through their junction capacitance.

With the byte's 16 slicers the spread of VREF at the decision instants was 18.7 mV at tt. The
string is now four times stiffer (units 12 um wide, 2.55 kOhm in all, 470 uA at tt) with 6 pF on
``vref``, which brings the spread to 5.6 to 7.6 mV over the corners for 26 fJ/bit more. A first
stiffer DAC with 8 pF and 8/16 um tap gates settled in 61 ns at ``ss_cold``, because at mid-rail
both gate devices sit near threshold (4.5 kOhm at code 32 against 0.96 kOhm at code 63); 6 pF with
12/24 um gates settles in 45.7 ns.

A settling check that asked for 0.1 LSB of flatness failed because the data pattern moves the
one-period average of VREF by about 1 mV. It allows 0.25 LSB.

``.ic`` on ``vref`` alone collapsed to 0.1 V at once through the MIM plates' series resistance, and
even with the plates' inner nodes set, a power-up ramp glitched VREF by 85 mV for about 10 ns.
The lane therefore starts from its operating point.

Lane
----

The behavioural stand-ins first stopped with "timestep too small" once the strobe clocked the
slicer, because the stand-in comparators used a hard if-then-else. Every stand-in now switches
through a tanh.

The word pattern had two PWL points at time zero, which ngspice warns about. The first word now
changes at 0.1 ns.

The first lane runs counted errors on the last bits, because the comparison ran past the last bit
sent, where the serialiser repeats the final word. The comparison now ends one capture after the
last bit sent reaches the slicer.

The whole lane took about 20 minutes at tt. Its operating point failed gmin stepping and needed
source stepping (about a minute), and a fixed 5 ps maximum step made every nanosecond cost about
12 s. The lane now starts from power-up with ``uic`` and lets ngspice choose its step under a
20 ps output step, with reltol 2e-3.

The lane review asked for errors at the framed bit position. The lane now maps each decision to
the serial position it samples from its clock edge and the eye's centre, files the even slicer's
captures as the even bits of each word, and counts errors there. The delay line cannot move the
sampling point by a whole UI at every corner, so the stated rule (until the logic's training on
the model sets them) picks the delay code modulo one UI and a one-bit transmit slip that puts an
even bit under the even slicer.

Started from power-up with ``uic``, the lane printed 7220 safe-operating warnings at tt, with
values such as Vgs = 3.6 V in the capture flip-flops and the slicer's clock inverters, although no
saved node left -0.1 to 1.3 V. The models warn at every evaluation, including the trial solutions
of the violent power-up. VREF also fell from its initial condition to 0.15 V at once: ``.ic`` on
``vref`` and on the hold capacitor's inner node did not hold it, because 63 tap switches start
with their gates at 0 V and the kit's compact models start their own inner nodes unbiased. The
lane now starts from its operating point with every supply and code at its value and the dividers
in reset (source stepping, about a minute), VREF starts at its code's value, and the warnings are
counted from the transient's first point on. A 3 ns run from that start printed none, but the
whole run still prints some (562 at tt) from trial solutions at the lane's 20 ps step limit. The
lane therefore prints its count, and a flag holds the largest terminal voltage of its own
slicers' devices, read from the accepted points (1.50 V at tt). A 10 ps limit was not tried on
the lane.

The capture flip-flops had their reset tied high, and once each sat on its slicer's own clock
the operating point at ``ss_cold`` needed a ``.nodeset`` that started their outputs low. Under
KLU the first plain Newton solve met a singular matrix at a PSP noise node, and in the operating
point that gmin stepping then found at ``ss_cold`` (an ``op`` run of that deck), the odd slicer's
outputs both sat at 0.51 V and its flip-flop held a one, whatever the ``.nodeset`` asked for. The
flip-flops now reset from the bench's ``rstb``, which also keeps the strobe pair parked through
the operating point, so ``dqs_d`` is low and ``dqs_d_b`` high, and ``.ic`` starts every slicer
output low with its complement high, as the parked DQ and the cleared flip-flops leave them. The
evaluating slicer is bistable at DC, so the ``.ic`` is what picks its state: an ``op`` run, which
ignores it, found the outputs high on the default solver and low on KLU. Every transient below
started with each slicer output, flip-flop and strobe phase at its reset value on both solvers
at all five corners. With ``noopiter`` KLU goes straight to gmin stepping, and where gmin
stepping fails (tt) source stepping finds the point. Those steppings print singular-matrix
warnings for their trial steps (tt, ``ss_hot``), which the log check took for failures. A
singular matrix met while the operating point steps gmin or the sources is now a trial when one
of the steppings completes, and an error otherwise.

The same decks on both solvers, on the same block runs and trained codes at each corner (scratch
runs outside signoff with signoff's corner header and the extracted ``strobe_rx``, 2026-12-23),
gave the same bits, errors, framing errors and codes at all five corners, and every other lane
figure within 0.83% (the odd phase's sampling margin at ``ff_cold``, 0.6 ps). The model's errors
against the lane moved by at most 0.19 percentage points. The safe-operating count, which holds
trial solutions, differs by up to 5%. The transient took 12.3, 13.3 and 11.5 CPU-minutes on KLU
at ``ss_cold``, ``ff_cold`` and ``ff_hot`` against 23.1, 18.3 and 16.1 on the default solver, on
a machine loaded by other runs, so the lane now runs on KLU.

Crossed corners
---------------

At ``sf_hot_low`` the driver's transient deck met a singular matrix at ``xdriver.pg2`` in its
operating point. A ``.nodeset`` of the driver's data node to its first bit's state, as the
return-loss deck already had, fixed it.

The crossed-corner check first looked at a locked row only when the block had printed its figure,
so a driver bench that lost ``driver_return_loss_db`` would have passed. Each block now lists the
locked figures it must print, and a missing figure, a line that is not one clean
``name = number`` or a figure printed twice fails.

Eye budget
----------

The channel's far-end crosstalk at 1 GHz (-41.2 dB) was first taken as the budget's crosstalk
term. It gave 21 mV against the plan's 120 mV, because the peak crosstalk of two synchronous
aggressors depends on their edges, not on the 1 GHz tone. The plan's value stays until a bench
measures the peak.

Bathtub noise and jitter
------------------------

A ``.noise`` run of the slicer at its DC operating point says nothing about a decision, because
there the StrongARM sits at the end of evaluation with its latch resolved, and the input's gain to
the mid nodes was 0.05. The noise deck now holds the slicer at the start of evaluation instead:
the clock is high, ideal sources hold ``mid_p`` and ``mid_n`` at VDD and the boost node at its
mean from the clock edge to the latch taking over, and the pair's differential drain current is
read in those sources. The input-referred density is weighted by the response of a mean over the
integration window. We take the window from the transient as the integral of the pair's gm, from
the precharge devices turning off until the mid nodes are one latch NMOS threshold below VDD,
over the gm at the hold point, because thermal noise goes with gm. At tt that is 37 ps. Counted
from the clock's mid-point to the latch (69 ps) the window would give about 0.40 mV in place of
0.55 mV, but until the precharge devices let go they restore the mid nodes and clear what the
pair has integrated.

The strobe path's ``.noise`` run with every stage held at its threshold did not converge, because
the gains of some fifty inverting stages multiply. Each chain (``strobe_rx``'s output buffer, the
delay line, ``strobe_buf`` and ``clk_buf``) now has every other node held by an ideal source at its
stage's trip level, found by a DC sweep of the held nodes where each free output crosses its own
input. Every free node then carries the noise of its own stage alone, and a second run holds the
other half. The output noise over 1 MHz to 100 GHz is divided by the node's slower edge at the next
stage's trip level, from a transient of the whole path fed through the pads and interposer. With
its input held the stage's noise builds up over its own bandwidth rather than the few tens of
picoseconds of an edge, so these figures are on the high side. ``strobe_rx``'s preamplifier is
referred to its input at zero difference, where the latch holds its state, and divided by the
pair's slope there.

At ``ss_cold`` the path's transient found no operating point at the default ``reltol`` (timestep
too small at a far-end pad's ESD diode). At the lane's 2e-3 source stepping reaches it, and tt
moved by less than 0.1%.

Logic
-----

Icarus 13 does not take unpacked array parameters, so the per-DQ PRBS seeds are one packed 56-bit
parameter. It also warns on constant part-selects and on ``$error`` inside ``always_ff``, so the
selects are continuous assigns and the assertion blocks use plain ``always``.

The reset test first reported seven unknown outputs before the first clock edge. The bench started
``rst_n`` at 0, so there was no falling edge and the asynchronous reset never fired. It now drives
reset high and then low before the first edge, which tests the asynchronous path.

The training's pass maps were first shifted in, so a retry sweep cut short by its time-out would
have left them out of step with the codes. They are now written at the current delay code.

A fixed +250 ps strobe shift stopped cutting the eye at the end of the delay range when the
model's parameters changed. The bench now derives the shift from the tt eye and the model's delay
table, moving the widest failing band to code 32 so that both passing runs end at the range.

The training itself meets the cut eye of the plan's DR-7 in normal operation: at tt, ``ff_cold``
and ``ff_hot`` the longest common run already touches code 0 or 63.

The reset test first looked at the outputs at four instants and during register reads and never
started the sequencer, so a copy without the reset of ``high_half`` in ``sigla_tx_lane.sv`` still
passed, with ``ser_data`` unknown at 43 ns. It now checks every output 1 ns after every edge of
``clk_ser`` through a bring-up on the stand-in model, user words, an idle round trip, a second
reset in the middle of user words and a start on forced codes, and a test applies that slip to a
copy and requires the count to rise. Icarus 13 returns 1 for ``$isunknown`` of a concatenation
even when every bit is known, so the bench counts unknown bits instead. The model's own guard in
``sigla_model.sv`` uses that form and runs only in Verilator, which is two-state, so it would stop
every run if the model were ever compiled in Icarus.

The review of the specified slice found four loops that could not fail as they should.

A dwell of 0 words trained a dead link. The probe ended without comparing a word, so every code
passed on a closed eye and STATUS read trained. DWELL now stores at least 4 words, and a probe that
compared no word fails every DQ. The floor makes that second guard unreachable through the
registers, so it stays as a backstop.

The idle exit and bring-up waited the training settle count, which had no floor. With a settle of
1 word the strobe started before VREF had woken, and the model lost every user word after exit.
Both waits now count their own WAKE register (default 8 words), with a floor of 7 words (56 ns).
Six words would leave 10.1 ns over the slowest wake (VREF at ``ss_cold``, 37.9 ns), too close to
the 10 ns of ``idle_wake_margin``.

The fixed phase time-out of 4096 words was shorter than one delay sweep at a dwell of 64, so a
healthy eye ended in the fail state after 8232 cycles. Each phase's limit is now the larger of
TIMEOUT and 64 x (settle + dwell + 4) + wake words. The 4 rather than 2 covers the delay walk of up
to 63 words and the eye search's 32.

The model's eye is wider than the VREF range, so the search's failing-edge branches never ran in
the bench. A case with a narrowed eye (a larger least overdrive and an offset written into a copy of
the tt parameters) now runs them. A code at an edge passes some 16-word windows and fails others,
so the bench checks the found edges against a band of at most 2 codes and each probe of the
search exactly.

When the model parameters were regenerated after ``strobe_rx``'s delay bench moved to a 50 ohm
source, only the receiver's delay and duty-cycle lines changed (299.2 ps against 301.9 ps at tt,
extracted, ``make params`` on commit 7787073),
yet the narrowed case failed ``vref_edge_bands``: its low edge read codes 1 to 4, a band of 3
codes. With 330 mV of least overdrive and 30 mV of offset the low edge sat at the bottom of the
range, where the upper tail of the zeros' levels holds only a few bits a window over three VREF
steps, so the 2-code band had passed on the older files by the luck of the random decisions. We
scanned the overdrive from 300 to 400 mV and the offset from -30 to 60 mV and now use 380 mV and
60 mV. There the edges are at codes 9 and 39 and each goes from every window passing to every
window failing within one code, the search finds both and centres at code 24, 7 codes off its
start. Every setting within 10 mV of overdrive or offset, and strobe shifts of up to 6 ps, kept
both bands at 2 codes or less (the model with the real logic, tt parameters from ``make params``,
``python3 -m sigla.logic``). The band check itself is unchanged.

Verilator's ``-Wall`` reported six findings (a synchronous and an asynchronous use of one net in
the assertion block, two empty counter pins, four unused signals). They were removed by
restructuring, and the logic bench now fails on any lint finding.

The logic bench's check of the pass maps against its own sweep of the 64 delay codes first
allowed a map to fail at a code next to one where the bench's windows failed, but not to pass next
to one where they passed. With the model's parameters written again for the redesigned slicer, one
code at the edge of DQ 4's eye at ``ss_hot`` (code 58) passed the logic's dwell and failed all four
of the bench's windows, because decisions at an eye's edge are random. The check now treats both
directions the same way.

Logic flow
----------

The first constraints gave the register reads and the neighbour's outputs half the period each,
which left nothing for the combinational read from ``paddr`` through the 32:1 pass-map mux to
``prdata``: -2.7 ns after the clock tree, and timing repair spent its effort there while
register-to-register paths stayed at -0.18 ns. The register side now has a quarter of the period
on each side, and the read from ``paddr`` to ``prdata`` is a two-cycle path, because APB holds the
address from the setup phase through the access phase and samples ``prdata`` only at the end of
the access phase.

With 40% of the period given to the memory core's captures, the path from ``rx_valid`` to the
sequencer's wait counter (about eight levels) stood at -0.124 ns after global routing and repair
stalled there. The captures now have 30%, and repair aims at 0.1 ns of setup and hold slack,
because the routed parasitics moved slacks by up to 0.2 ns from the global-route estimates.

Before placement buffers it, the reset net (1,577 loads) shows -17 ns of recovery slack at the
floorplan. It is gone in the routed result and needs nothing.

Model
-----

The step responses first came from one deck with seven copies of the channel, which hit a
singular matrix at a driver leg's gate and took 144 s with a 1 ps step limit. They now come from a
DQ deck and a strobe deck with a 5 ps limit (22 s and 12 s). A singular matrix is accepted there
only when the log shows that gmin or source stepping completed.

The harness first counted 50% errors with ``+extra_latency_ui=1`` while the logic counted none:
its free-running PRBS7 reference had lost step when training set the slip. The checker now
relocks before every count. When the link never came up it reported no errors in no bits; every
cycle now counts eight bits a DQ, and a cycle without ``rx_valid`` counts them all as errors.

A large step back in delay code can make a strobe edge overtake the one before it, which first
stopped the model. The overtaken edge is dropped, as the line would swallow it.

Once the delay table was measured through ``strobe_buf``, adding the buffer's own delay counted it
twice. The model now takes the table alone, and the odd slicer's clock follows the difference of
the falling and rising insertion delays rather than the unsigned duty-cycle error.

Every DQ line of the model started at the same instant, although the code gives each a skew of
4 ps a DQ across the byte. Verilator 5.046 drops a function call inside a constructor argument, so
``new(..., first_slot_ps + skew_ps(dq) + ...)`` took no skew; a 25-line file shows it. The origin
is now worked out into a variable before ``new()``. With the skew the typical corner trained to
delay code 16 and kept 200 ps of margin (harness on the parameters of the schematic receiver then
in ``model/params``), where it trained to 17 with 208 ps before.

The first comparison of sampling margins on the lane's own bits (``signoff sim signoff/sigla.toml
lane --corner tt``, ``strobe_rx`` extracted, codes 31/48/1) gave 224.9 ps on the lane and 164.7 ps
on the model, an error of 26.8% against the specification's 20%. Strobe and data reached the
receiver within 7 ps of the lane, but the model's slicer clocks came about 70 ps early: from the
pair's crossing at ``strobe_rx`` to ``dqs_d`` the lane took 2739 ps and the model 2676 ps
(242.8 ps of ``strobe_rx`` and 2432.7 ps of table). The ``strobe_rx`` delay had been measured
with 60 ps edges from 50 ohm, while the interposer delivers about 12 mV/ps at the crossing and a
slope that falls after it. Runs of the extracted receiver at tt gave 242.8 ps with the old
source, 269.9 ps with 200 ps linear edges and 301.9 ps fed through the lane's own drivers, pads
and interposer, and the strobe delay sweep driven by ``strobe_rx`` itself in place of its
inverter stand-in moved the table by only 2 ps (schematic). The delay bench now feeds the
receiver through the strobe path and averages the edges after the first six, which leave the
parked pair later.

The first bench through the strobe path replaced the 60 ps run outright, and its missed-edge flag
then stopped the ``blocks`` bench at ``ss_hot`` and ``ss_cold``. At ``ss_cold`` the last edge had
not been answered when the run ended, so an edge with less than one input spacing left to answer
in is now dropped rather than counted. At ``ss_hot`` the receiver missed the first edge after
parking: the line's slow first edge from the parked pair does not move it within the 500 ps before
the next (extracted, ``signoff sim signoff/sigla.toml blocks --corner ss_hot``). The 60 ps run
stays as it was, with its flag on every edge and the first edge after parking (413 ps at
``ss_hot``). The run through the strobe path gives the delay that the model and the lane take, its
flag holds the steady edges, and its first-edge misses are printed and listed as an open item.

At 2.4 Gb/s the model first stopped after 5 us with a clock period that differed from its
parameters. A UI of 416.666667 ps is off Verilator's 1 fs grid, so each ``clk_ser`` period (8 UI)
came out 0.66 fs longer than the parameter file's, and the drift reached the model's 1 ps check.
The UI is now rounded to a quarter femtosecond (416.66675 ps) and the same value goes into the
parameter file and the harness build.

Scanning the strobe pair's threshold crossings every 1 ps made one harness run take 62 s. It scans
in 8 ps steps and refines to 1 ps where a step crosses (7 to 10 s a run).

Idle
----

The first idle run in the model lost every word after exit: each came back two bits late. The
model's memory core started reading its pairs once eight were held, and pairs left over from the
postamble sat at the head of the queue when the strobe restarted. The core now flushes its pairs
when a strobe burst starts and reads the first four a fixed four ``clk_ser`` cycles later, as a
write FIFO read a set latency after the command. The latency from launch to receive no longer
depends on the delay code or on what was left, and the words after exit arrive at the trained
latency.

The first word after exit then matched in content but was marked invalid, because the receive
alignment asked for all four of its last cycles to be valid and the oldest was the preamble.
``sigla_rx_align`` now asks only for the cycles that hold the word's bits.

The harness counted one word as lost that was never sent. Under Verilator, reading an associative
array at a missing key adds the key, so a check that looked up sent words before testing for them
created empty ones. Every read now sits behind ``exists()``.

With the VREF wake time set to 120 ns in the model parameters (the bench measures 26 ns at tt),
the model counted 1512 decisions and strobe edges before the receive side had woken, six words
were lost and the first good word came 19 word clocks after the exit request. The exit wait of
``settle_words`` (64 ns) covers the measured wake times, and the idle rows hold only while it does.
The VREF wake time is measured with the byte's load on ``vref`` (16 slicer reference inputs and
80 fF of route), where it was first measured with two slicer inputs.

The idle-exit figure could not fail, because it is set by the logic's own count (the wait, the
preamble and the receive latency) whatever the wake times, and fails only when a word is lost.
The model did hold ``strobe_rx`` and VREF invalid after ``en``, but it sampled ``en`` one
``clk_ser`` period late and printed the wait only as far as ``strobe_run``. The first preamble edge
reaches ``strobe_rx`` about 8 ns after ``strobe_run``, and the first slicer decision about 2.5 ns
after that, so a 70 ns VREF wake against a printed wait of 64 ns met no decision before it had
woken and lost nothing. From 71 ns words were lost, but no case ran there. The model now takes
``en`` at the sequencer's state change, and until its wake ``strobe_rx``'s output stays low and
drops the pair's edges, while slicer decisions against an unwoken VREF are random. The wait is
measured from ``en`` to the first pair edge at ``strobe_rx``'s input, on idle exits at eight
request phases, and ``blocks`` prints it less the slower wake time as ``idle_wake_margin_ns``
(46.7 ns at tt, model on the parameters of ``signoff sim signoff/sigla.toml blocks --corner tt``).
A test with a 150 ns wake on either block sees lost words and a negative margin.

The committed parameters of the logic bench came from the receiver's schematic while every signoff
run simulates its extraction, and their header said "schematic" whatever the run used. The header
now names the netlist that the run simulated, and ``make params`` writes the files from the
``blocks`` bench under ``signoff sim``, so from the extraction. On those files the typical corner
trains to delay code 48 with an eye of codes 34 to 63, and the logic bench's late-UI case chose
the eye one UI earlier (code 14). Its cross-check had assumed that the same eye is found and that
the slip must flip, so it failed although every word arrived. The check now works out from the
delay table how many UI the chosen eye moved and asks for the slip and bit lag that follow.

Sign-off configuration
----------------------

``reset_sync`` was first listed as a cell of the sign-off configuration. signoff's netlist of
the ``blocks`` bench then carried copies of the kit flip-flops and buffers it is built from, the
decks included the kit's standard-cell library again, ngspice kept the first copies and stopped at
every kit flip-flop instanced with ``m`` ("0 formal but 1 actual params"). ``vref_dac``,
``strobe_delay``, ``strobe_buf`` and ``reset_sync`` failed at every corner of that CI run.
``reset_sync`` is built of kit cells only, like ``tx_serial8``, so it now sits beside it in
``spice/top/`` and is included from the source.

The flags of a broken block (the falling delay table, the strobe buffer's edge, the slicer's
decision errors and the like) were first written as ``[[goal]]`` bounds. signoff's goals see only
the figures of the specification's rows, so every one of them ended in an error for a figure it
did not have. The ``blocks`` and ``lane`` benches now check their own flags and exit non-zero
when one is out of bounds or missing.

CI time
-------

The CI run of the commit that added idle, the flow and the 2.4 Gb/s lane did not finish in the two
hours that CI allows. Its rows took 4710 s, and the fault on ``train_margin`` then reruns the
``blocks`` bench at five corners. signoff gives each of the three faults two cores, so those runs
went two corners at a time, about 27 minutes a corner with the blocks one after another, and
the divider reset's 34 runs alone took 11 of them. The 2.4 Gb/s lane, queued last among the
benches, kept the rows running 32 minutes after the others had nearly finished.

The ``blocks`` bench now runs three blocks at once, longest first, so a corner took 9 minutes at
tt on a quiet machine (37 CPU-minutes, as before). The lane's own block runs use the same pool.
The 2.4 Gb/s lane, whose row is a stretch row, left CI for ``make lane24``, and its result goes in
the datasheet with the run that made it. A clean-clone run with only these changes, on a machine
that was also running a slicer study and ``make lane24``, took 84 minutes for the rows. Three
blocks at once had made the lanes' own block runs share the cores with every ``blocks`` corner, so
the lanes' transients started 33 minutes in rather than 23, and the run still ended on the
``ss_cold`` lane.

So the divider reset's sweeps moved from ``blocks`` to the lane bench, where they run in a thread of
their own alongside the lane's block runs at every corner with the same flags, and the fault on ``train_margin`` no longer reruns
them (24 CPU-minutes a corner are left in ``blocks``). ``blocks`` also runs at a lower priority
(nice 5), so that the lanes' block runs and transients, the longest chain of the rows, take the
cores first. The next clean-clone run took 2798 s for the rows and 740 s for the faults, 3667 s
in all on 8 cores.

A clean-clone run of the landed slice later took 6438 s on 8 cores (rows 4606 s, faults 1670 s),
because five ``blocks`` corners ran three blocks each beside the five lanes and the load reached 34.
The ``blocks`` bench now keeps only the blocks that print a row's figure or feed the model
(``vref_dac`` without its byte steps, ``strobe_rx``, ``strobe_delay``, ``slicer``, ``tx_driver``),
about 12 CPU-minutes a corner against 24, so the fault on ``train_margin`` reruns less. The blocks
measured only for their flags (the divider reset, VREF's byte steps as ``vref_steps``,
``strobe_buf``, the serialiser, ``pad_esd``, the clock buffer, divider and muxes) run in the lane
bench at every corner with the same flags. Every ngspice run takes a slot: a lane holds two, and
``blocks`` takes its second and third only while a core is idle. The lane's own block runs skip
what neither the model nor the lane reads (the slicer's three-VREF runs and VREF's byte steps).
At tt the blocks bench's 216 figures and the lane's 209 block figures were unchanged.

KLU ran the lane's transient in 9 to 12 CPU-minutes against 22 at tt and 35 at ``ss_cold`` with the
default solver. Bits, errors, framing errors and trained codes agreed exactly with the
default-solver run of 253e74f, and latency, eye, energy, strobe swing and slicer stress within
0.25% at tt, ``ss_hot``, ``ss_cold`` and ``ff_cold``. The operating point failed. With
``.option klu`` alone, Newton and gmin stepping met singular matrices on the PSP noise nodes,
source stepping failed and ngspice fell back to its transient operating point, whose log the
runner rejects. A 1e12 ohm shunt with gmin stepping off cleaned the operating point at tt but not
the transient's own, and skipping the first Newton iteration and gmin stepping cleaned ``ff_cold``
but failed at ``ss_cold`` with "timestep too small". The lane stays on the default solver. The
next step is an operating point from the default solver written out and a KLU transient started
from it.

The clean-clone CI run of 8a5a7ac met every row that is not pending (42 of 45) in 2824 s, but two
of its three faults were not caught, because each stopped its bench rather than failing its row,
and signoff counts a crash as no catch. The checker fault (``checker_passes_zero_words``) leaves
two signals unused, so the logic bench's new lint found them and the bench exited non-zero. Lint
findings now count as failures of ``logic_failures`` and only a lint that cannot run stops the
bench (the patched copy then gives 5 failures and exit 0). The driver fault
(``predriver_pullup_narrow``) weakens the pre-driver of every ``tx_driver``, and the receiver's
delay bench then drove its pair through that driver, so ``strobe_rx`` answered no steady edge at
tt, ``ss_hot`` and ``ss_cold`` and the ``blocks`` bench stopped. A 50 ohm source with 40 ps edges
now feeds the pads and interposer in that bench (300.2 against 302.7 ps at tt, extracted), so the
receiver's bench no longer depends on the driver. The whole run took 3804 s on 8 cores (the
faults 835 s), over the aim of 60 minutes: the lanes' transients at ``ss_cold`` (23.4 CPU-minutes)
and the fault's five ``blocks`` corners on two cores set it.


A faults-only run of f68e7b5 (``signoff run signoff/sigla.toml --only faults``, 4905 s with its
clean pass) caught the checker and VREF faults but not the driver fault: at ``ss_hot`` and
``ss_cold`` the planted driver stops training, the harness makes no idle exit, and ``run()`` then
stopped on the missing idle wake margin. A link that never trained now reports its training
figures without the idle wait and margin, so ``train_margin`` fails on its own figure and the idle
rows get no value. That mend has unit tests but no fault run yet.

The landing CI run of e5c12c5 on a clean clone passed in 3585 s on 8 cores, so the driver fault
(``predriver_pullup_narrow``) was caught there with the mend for an untrained link, and CI came
under 60 minutes with about 15 s to spare. The slicer's redesign and the read path will add to it,
so the lane on KLU from an operating point of the default solver stays the next step for CI time.

The clean-clone run of 89ac84d, the first with the slicer's offset bench over 30 samples and the
capture flip-flop's timing runs in ``blocks``, took 3940 s on 8 cores (rows 2887 s, faults 927 s),
with two lane benches of a separate check beside it for its first 30 minutes. It met 44 of 45
rows and caught every fault.

The review of the repairs measured CI at 3691 s and 367 CPU-minutes on 8 cores, with the driver
fault rerunning ``blocks`` at five corners and the flow starting late. The driver fault now aims
at a project row, ``train_margin_tt``, so it reruns one ``blocks`` corner (caught at 32 ps against
75). The lock lists the logic's and the flow's rows first, the lane's flag-only runs go at nice 10
below the ``blocks`` bench, the tests run beside sign-off, and the lane's transient runs on KLU:
8.3 to 11.1 CPU-minutes a corner and 2.8 to 3.8 CPU-seconds a simulated bit, against 12.3 to 25.9
and 4.2 to 8.8 on the default solver in the run of 89ac84d. The clean-clone run of 6270542 took
2749 s and 332 CPU-minutes on 8 cores (rows 2361 s, faults 362 s), and the run of 9acd52c, with
the same benches, 2450 s and 295 CPU-minutes (rows 2112 s, faults 320 s). Both are over the 40
minutes aimed at, because the rows' CPU alone needs about 35 to 40 minutes with every core busy. Run alone at
tt, the lane's flag-only blocks take 10.7 CPU-minutes (the divider reset's 34 runs 6.3, VREF's
byte steps 3.1), the delay line's tables 3.1 and the model about 5.5, the ``blocks`` bench's total
less its block runs. Those, with the lane's transient, are where the next CPU can come from.

The rows kept every core busy until their last five minutes, when the ``blocks`` benches of the
fast corners were left with one slicer run at a time and the lanes with their divider reset
release points, each block's runs being made one after another. The same chains set the driver
fault's 317 s. A block's independent runs now go side by side: the slicer's searches and full-swing
runs, the receiver's four decks, the driver's two, the release points of each divider reset sweep
and VREF's rising byte step beside its code table. A bench's extra simulation slots wait for an
idle core, read from the kernel's count of runnable tasks rather than the one-minute load average,
which lags the drop in load by about a minute. ``blocks`` at tt alone then took 2.5 minutes
against 5.3, with the same figures. The clean-clone run of d43dfdd took 2279 s and 292 CPU-minutes
(rows 2066 s, faults 197 s), inside the 40 minutes. Its CPU is the same as before, so the 30
minutes of the specification and a 2-core machine both still need less CPU.

The redesigned slicer (39 devices against 22, four instances in the lane) took the clean-clone run
of 4735f0c to 6151 s and 780 CPU-minutes. The run of 736956f, with the delay line at 524 devices
and the new ``delay_steps`` bench (about 10 CPU-minutes a corner), took 4431 s and 555
CPU-minutes, with its lanes at 51 to 59 CPU-minutes a corner and their transients at 12.3 to
15.9. CPU read with every core busy runs higher than the same runs alone (the lane at ``ss_hot``
took 44.8 CPU-minutes alone), so the two runs' difference is not all in the decks.
