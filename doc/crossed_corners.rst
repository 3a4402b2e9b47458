Crossed corners
===============

The sign-off corners move NMOS and PMOS together and keep the kit's resistors and capacitors in
step with them (``wcs`` at the slow corners, ``bcs`` at the fast ones). A circuit that leans on
the balance between its pull-up and pull-down, or on an RC against a drive current, can fail in
between. We therefore also run every block's own bench at crossed corners, outside CI, with
``python3 -m sigla.crossed``. Each block's own bench runs once per corner, exactly as
``python3 -m sigla.bench blocks --only BLOCK`` runs it, with a corner header in the form that
signoff writes and only the block's own leaf cells included. A drawn cell (``strobe_rx``) is
included as the netlist that ``signoff extract`` writes from its layout, which is the one that
signoff's own benches simulate, and the run stops when that extraction fails. At most two
ngspice runs go at once.

The blocks are ``channel``, ``tx_driver``, ``pad_esd``, ``clk_buf``, ``clk_div2``, ``ser_mux2``,
``ser_mux2_hr`` and the DQ serialiser level on the transmit side, and ``strobe_delay``,
``strobe_buf``, ``strobe_rx``, ``slicer`` and ``vref_dac`` on the receive side. The lane is not
part of this run.

Corners
-------

Skewed transistors (``sf`` is slow NMOS with fast PMOS, ``fs`` the reverse) are run at both ends
of temperature and supply with typical passives. The two other crossings put the passives at the
opposite extreme to the transistors, each at the temperature and supply that already make that
transistor corner worst.

================  ======  ========  ======  =====  =======  ========
Corner            MOS     res, cap  diodes  T (C)  VDD (V)  chan_rho
================  ======  ========  ======  =====  =======  ========
``sf_cold_low``   mos_sf  typ       dio_tt  -40    1.14     0.74
``sf_cold_high``  mos_sf  typ       dio_tt  -40    1.26     0.74
``sf_hot_low``    mos_sf  typ       dio_tt  125    1.14     1.38
``sf_hot_high``   mos_sf  typ       dio_tt  125    1.26     1.38
``fs_cold_low``   mos_fs  typ       dio_tt  -40    1.14     0.74
``fs_cold_high``  mos_fs  typ       dio_tt  -40    1.26     0.74
``fs_hot_low``    mos_fs  typ       dio_tt  125    1.14     1.38
``fs_hot_high``   mos_fs  typ       dio_tt  125    1.26     1.38
``ss_bcs_hot``    mos_ss  bcs       dio_ss  125    1.14     1.24
``ff_wcs_cold``   mos_ff  wcs       dio_ff  -40    1.26     0.81
================  ======  ========  ======  =====  =======  ========

The kit has no skewed diode corner, so ``sf`` and ``fs`` take the typical ESD diodes. The
interposer metal is treated as a passive. ``chan_rho`` is its process factor (0.9, 1.0 or 1.1)
times copper at 0.39%/K from 27 C, so it is typical under ``sf`` and ``fs`` and at the opposite
extreme to the transistors in the last two rows. The HBT library follows the passives, and no
block here uses it.

Crossings that were left out are ``sf`` and ``fs`` at 27 C, ``ss`` with ``bcs`` passives when cold
or at 1.26 V, ``ff`` with ``wcs`` passives when hot or at 1.14 V, and typical transistors with
skewed passives.

Checks
------

A block fails a crossed corner when its bench stops with an error, prints no figures, or misses one
of the checks below. The only locked row that holds at every corner and judges a figure of these
blocks is ``driver_return_loss`` (at least 10 dB at 1 GHz against 50 ohm, default leg code). The
other checks are the blocks' own flags that show they still work.

===============  ============================  ========================
Block            Figure                        Must be
===============  ============================  ========================
``tx_driver``    ``driver_return_loss_db``     at least 10 (locked row)
``tx_driver``    ``driver_park_mv``            at most 30% of VDD
``tx_driver``    ``driver_swing_mv``           at least 90% of VDD
``clk_div2``     ``clk_div2_early_toggles``    0
``clk_div2``     ``clk_div2_reset_q_mv``       at most 30% of VDD
``ser_mux2``     ``ser_mux2_order_errors``     0
``ser_mux2_hr``  ``ser_mux2_hr_order_errors``  0
``serialiser``   ``serialiser_errors``         0 (160 bits of PRBS7)
===============  ============================  ========================

Results
-------

The runs were made on 2026-12-20, twice, and gave the same figures both times. The second run
of all 80 block runs took 8.9 minutes on two ngspice processes, 16.2 CPU-minutes in all, on a
machine shared with other runs. The serialiser bench took 49 to 115 s a corner, ``tx_driver`` 16
to 20 s and every other block at most 6 s. The ``tt`` rows were run through the same headers for
reference (1.1 minutes) and match the figures that ``python3 -m sigla.bench blocks --corner tt``
prints exactly. ``python3 -m sigla.crossed --table`` prints every saved figure.

The transmit-side figures below are from the schematic, which is all that those blocks have. The
receive side was run on the schematic too, before ``strobe_rx`` was drawn; its extracted netlist
has a section of its own at the end.

Driver at its default leg code into the open line (schematic):

============  =======  ===============  ==============  =========  =========  ==========  =========  ==========  ======
Corner        RL (dB)  Rout high (ohm)  Rout low (ohm)  rise (ps)  fall (ps)  delay (ps)  skew (ps)  swing (mV)  pJ/bit
============  =======  ===============  ==============  =========  =========  ==========  =========  ==========  ======
tt            28.1     50.5             49.7            126        129        299         16.6       1200        0.771
sf_cold_low   28.1     48.9             50.0            122        131        324         9.9        1140        0.696
sf_cold_high  26.9     47.5             47.8            115        120        265         10.8       1260        0.851
sf_hot_low    24.7     51.1             54.4            135        147        328         12.9       1140        0.702
sf_hot_high   27.0     49.7             52.1            128        136        279         14.1       1260        0.862
fs_cold_low   27.7     51.4             49.3            128        127        333         21.0       1140        0.693
fs_cold_high  27.2     49.5             47.6            119        118        273         17.0       1260        0.848
fs_hot_low    24.8     54.2             53.7            142        143        340         19.9       1140        0.698
fs_hot_high   26.6     52.4             51.8            134        135        289         18.1       1260        0.857
ss_bcs_hot    26.7     52.5             51.7            140        148        402         28.2       1140        0.680
ff_wcs_cold   28.0     49.4             50.7            118        121        234         6.8        1260        0.872
============  =======  ===============  ==============  =========  =========  ==========  =========  ==========  ======

DQ serialiser level and its muxes (schematic, "hr" is ``ser_mux2_hr``):

============  ======  ============  ========  ======  ===========  =============  =========  ===========  ===========
Corner        errors  latency (ps)  DCD (ps)  pJ/bit  mux2 errors  mux2 tcq (ps)  hr errors  hr tcq (ps)  hr DCD (ps)
============  ======  ============  ========  ======  ===========  =============  =========  ===========  ===========
tt            0       3245          8.1       0.293   0            106            0          99           9.0
sf_cold_low   0       3214          18.4      0.263   0            114            0          116          19.0
sf_cold_high  0       3273          11.6      0.326   0            92             0          90           13.1
sf_hot_low    0       3212          28.8      0.286   0            116            0          121          23.3
sf_hot_high   0       3254          20.5      0.334   0            97             0          100          18.2
fs_cold_low   0       3221          9.2       0.262   0            120            0          107          4.2
fs_cold_high  0       3276          4.6       0.324   0            97             0          85           3.5
fs_hot_low    0       3214          12.1      0.260   0            121            0          115          11.4
fs_hot_high   0       3251          12.4      0.331   0            102            0          96           9.9
ss_bcs_hot    0       3140          20.7      0.269   0            146            0          144          17.0
ff_wcs_cold   0       3307          10.3      0.333   0            78             0          74           10.4
============  ======  ============  ========  ======  ===========  =============  =========  ===========  ===========

Clock buffer and divider (schematic):

============  ==============  =============  ============  =============  ============  =============  ============  =============
Corner        buf delay (ps)  buf skew (ps)  buf DCD (ps)  buf edge (ps)  div tcq (ps)  div skew (ps)  reset q (mV)  early toggles
============  ==============  =============  ============  =============  ============  =============  ============  =============
tt            98              3.9            3.8           37             108           24.2           1.8           0
sf_cold_low   104             0.9            0.7           35             123           38.3           1.7           0
sf_cold_high  87              1.5            1.2           29             96            27.1           2.0           0
sf_hot_low    107             0.1            0.2           39             125           40.5           1.8           0
sf_hot_high   93              0.2            0.1           34             103           31.3           2.1           0
fs_cold_low   107             6.6            6.5           41             121           21.0           1.7           0
fs_cold_high  89              5.1            5.0           34             95            16.4           1.9           0
fs_hot_low    111             4.1            4.0           46             127           28.4           1.7           0
fs_hot_high   95              3.4            3.3           40             105           23.6           2.0           0
ss_bcs_hot    131             3.2            2.9           50             158           38.9           1.6           0
ff_wcs_cold   74              1.7            1.6           27             80            21.7           2.0           0
============  ==============  =============  ============  =============  ============  =============  ============  =============

Interposer and pad (the project's own line model, and the pad from the schematic):

============  =========  ==========  =========  =========  ===============  ==============  ========
Corner        loss (dB)  delay (ps)  FEXT (dB)  NEXT (dB)  pulse error (%)  lane rise (ps)  pad (fF)
============  =========  ==========  =========  =========  ===============  ==============  ========
tt            2.00       33.8        -41.2      -34.8      0.29             137             200
sf_cold_low   1.53       32.7        -41.7      -34.5      0.33             131             198
sf_cold_high  1.53       32.7        -41.7      -34.5      0.33             131             197
sf_hot_low    2.64       35.1        -40.7      -35.1      0.23             147             203
sf_hot_high   2.64       35.1        -40.7      -35.1      0.23             147             202
fs_cold_low   1.53       32.7        -41.7      -34.5      0.33             131             198
fs_cold_high  1.53       32.7        -41.7      -34.5      0.33             131             197
fs_hot_low    2.64       35.1        -40.7      -35.1      0.23             147             203
fs_hot_high   2.64       35.1        -40.7      -35.1      0.23             147             202
ss_bcs_hot    2.41       34.6        -40.9      -35.0      0.25             144             188
ff_wcs_cold   1.66       33.0        -41.5      -34.6      0.32             133             212
============  =========  ==========  =========  =========  ===============  ==============  ========

Failures
--------

One of the 80 runs failed, in both passes. At ``sf_hot_low`` the transient deck of ``tx_driver`` met a
singular matrix at ``xdriver.pg2`` (the pull-up gate of leg 2) while it solved its initial
operating point. ngspice recovered by gmin stepping, but the project's log check rejects any run
with a singular matrix, so the block had no figures at this corner. The return-loss deck had the
same fault at the fast corners and was cured with a ``.nodeset`` on each driver's data node. The
transient deck now has the same seed (``.nodeset v(xdriver.dp)=0``, the state of its first bit),
and a rerun of ``tx_driver`` alone at ``sf_hot_low`` on 2026-12-20 passed with the figures in the
table above (return loss 24.7 dB, skew 12.9 ps).

Every other run passed its checks. The worst return loss is 24.7 dB (``sf_hot_low``), every
PRBS7 bit of the serialiser is right at every corner, and no mux or divider flag is raised.

Other findings
--------------

Duty-cycle distortion grows when the NMOS is slow. The serialiser's DCD is 8.1 ps at ``tt`` and
28.8 ps at ``sf_hot_low``, and ``ser_mux2_hr`` goes from 9.0 to 23.3 ps. With the driver's
rise-to-fall skew added, the transmit side spends 48.8 ps at ``ss_bcs_hot`` (20.7 + 28.2) and
41.7 ps at ``sf_hot_low`` (28.8 + 12.9), against the plan's 40 ps for
transmit DCD and mux skew. ``python3 -m model.budget`` on the same figures, with plan values for
the receive side, still leaves an eye of 0.74 UI at ``ss_bcs_hot`` against 0.6. The divider's
q/qb skew also grows at ``sf``, to 40.5 ps at ``sf_hot_low``.

Receive side and strobe path
----------------------------

A second run on 2026-12-21 added ``strobe_delay``, ``strobe_buf``, ``strobe_rx``, ``slicer`` and
``vref_dac`` at the same ten corners, with the every-corner locked rows that judge them
(``strobe_hysteresis_top``, ``strobe_wake_edges``, ``vref_low``, ``vref_high``, ``vref_codes``,
``vref_dnl``, ``delay_range``, ``delay_monotonic``) and the flags that the ``blocks`` bench holds.
The strobe delay line and buffer took 17.7 minutes (60.6 CPU-minutes) for their 20 runs.

``strobe_delay`` and ``strobe_buf`` pass everywhere: the delay range is 542.6 ps at
``ff_wcs_cold`` and up to 1004.9 ps at ``ss_bcs_hot``, the largest step is at most 17.8 ps and
the smallest at least 5.97 ps (``fs_cold_high``), and the far-pin edge is at most 53.7 ps
(``ss_bcs_hot``). Those delay figures are of the line before each module took its share of the
fine code (design notes, strobe delay line). The present line and the ``delay_steps`` bench have
not been run at the crossed corners.

``strobe_rx`` keeps its top code between 26.0 and 32.5 mV and wakes with no edge at nine corners.
At ``ss_bcs_hot`` its wake run fails: the output answers the first strobe edge only 1.45 ns after
it, so the bench stops. Code 0 falls to 7.6 and 7.8 mV at ``sf_hot_low`` and ``fs_hot_low`` (no row
holds it away from tt).

In that run the slicer made every decision at nine corners, but at ``ss_bcs_hot`` one decision
was wrong (``slicer_decision_errors`` = 1, least overdrive 35.2 mV), and the kit's safe-operating
check warned 261, 644, 324 and 48 times at ``sf_cold_low``, ``sf_cold_high``, ``sf_hot_high`` and
``fs_cold_high``, with a peak of 1.58 V on the three node pairs that the bench then read. The
slicer's own bench was run again at the ten corners on 2026-12-23 (``python3 -m sigla.crossed
--only slicer --jobs 1``, 26.5 CPU-minutes), with its stress read from every device and its data
changing to the opposite bit half a UI after each clock. It made every decision at every corner,
with a least overdrive of at most 4.7 mV at codes 0, 31 and 63 and a capture slack of at least
395.8 ps. Its stress exceeds the locked 1.5 V at seven corners, from 1.525 V (``fs_cold_low``) to
1.700 V (``sf_cold_high``), and stays under it at ``sf_hot_low`` (1.477 V), ``fs_hot_low``
(1.452 V) and ``ss_bcs_hot`` (1.490 V). The kit's check warns 297, 19,800, 748, 10,580 and 12,520
times at ``sf_cold_low``, ``sf_cold_high``, ``sf_hot_high``, ``fs_cold_high`` and
``ff_wcs_cold``. At ``ss_bcs_hot`` ``q`` crosses mid-supply only 82.2 ps before the clock falls,
under the 100 ps of ``slicer_resolve_slack`` (172.3 ps or more at the other corners).

``vref_dac`` meets its rows at every corner (29.43 to 29.46% and 70.52 to 70.56%, 64 codes,
spread at most 7.2 mV, settling with the byte's load at most 37.6 ns), but its byte bench carries
sixteen slicers, which draw 8502 safe-operating warnings at ``sf_cold_high`` and 2269 at
``ff_wcs_cold``, although the slicer's own bench prints none at ``ff_wcs_cold`` (peak 1.55 V).
The receive-side run took 27.5 minutes (92.3 CPU-minutes) and 8 of its 30 runs failed.

Those failures were mended by the slicer's redesign with a bounded kick (design notes, fourth
attempt). Its own bench was run at the ten corners on 2026-12-23 (``python3 -m sigla.crossed
--only slicer --jobs 2``, 24.9 minutes, 49.1 CPU-minutes, schematic). It made every decision at
every corner, the kit's check printed no warning, and the largest terminal voltage of any device
was 1.287 V (``fs_cold_low``) to 1.432 V (``sf_hot_high`` and ``fs_hot_high``). ``q`` crosses
mid-supply at least 177.6 ps before the clock falls (``ss_bcs_hot``), the capture slack is at
least 479.5 ps, and the least overdrive at codes 0, 31 and 63 is at most 21.9 mV (code 63,
``ss_bcs_hot``). The VREF byte bench, whose sixteen slicers drew the warnings above, has not been
run at the crossed corners with the new slicer.

``strobe_rx`` was changed after these runs, when it was drawn: the mirror diodes got a bleed, the
latch went to minimum length and the buffers grew. The figures above are those of the receiver as
it stood before. The present receiver's schematic was run again at the ten corners on 2026-12-21
(``python3 -m sigla.crossed --only strobe_rx``, 3.7 minutes on two workers). It passed at every
one: the top code lay between 28.4 mV (``fs_cold_low``) and 35.5 mV (``sf_hot_high``), no edge
came out while it woke, no strobe edge was missed, and the first edge after parking came
127 ps (``ff_wcs_cold``) to 397 ps (``ss_bcs_hot``) after the input's.


Extracted receiver
------------------

``strobe_rx`` is drawn, so the crossed run now simulates the netlist that ``signoff extract``
writes from its layout (capacitance only, 780 fF of wiring), with the pad and the interposer
from their own models as in the ``blocks`` bench. ``python3 -m sigla.crossed --only strobe_rx
--jobs 1`` ran it at the ten corners on 2026-12-22 in 24.5 minutes on one ngspice process (130
to 167 s a corner), and ``--corners tt`` added the typical corner through the same headers. The
``tt`` row matches the extracted figures of the sign-off runs (10.0 and 31.4 mV, first edge
after 282 ps).

Extracted ``strobe_rx`` (``python3 -m sigla.crossed --only strobe_rx``, 2026-12-22). "line first
missed" counts first strobe edges after parking that the receiver misses when it is fed through
the strobe drivers, pads and interposer:

============  ========  ===========  ==========  ========  ===============  =================  =========  ========  =======
Corner        top (mV)  code 0 (mV)  delay (ps)  DCD (ps)  first edge (ps)  line first missed  wake (ns)  off (nA)  on (uA)
============  ========  ===========  ==========  ========  ===============  =================  =========  ========  =======
tt            31.4      10.0         299         0.4       282              0                  21.3       57        2062
sf_cold_low   28.0      9.4          297         11.2      265              0                  21.3       2         1905
sf_cold_high  31.0      10.8         255         3.3       219              0                  21.2       2         2278
sf_hot_low    32.2      7.6          363         1.7       426              1                  21.4       1955      2026
sf_hot_high   34.3      9.0          321         7.3       369              0                  21.4       2071      2413
fs_cold_low   27.4      9.6          306         4.7       260              0                  21.3       3         1779
fs_cold_high  30.7      11.2         262         2.8       212              0                  21.2       3         2130
fs_hot_low    30.3      7.4          364         9.9       404              0                  21.4       3688      1910
fs_hot_high   34.1      9.6          321         14.5      347              0                  21.3       3907      2264
ss_bcs_hot    30.9      6.8          431         6.9       493              1                  21.5       815       1835
ff_wcs_cold   29.2      10.0         222         7.1       169              0                  21.2       10        2202
============  ========  ===========  ==========  ========  ===============  =================  =========  ========  =======

The extracted receiver passes every crossed check at every corner. The top code lies between
27.4 mV (``fs_cold_low``) and 34.3 mV (``sf_hot_high``), inside the locked 20 to 40 mV, no edge
comes out while it wakes, and no edge of the 50 ohm source or of the line after the first is
missed. Against the schematic run above, the wiring takes 1.0 to 1.2 mV off the top code at
the two corners that bound it, and it delays the first edge after parking by 42 ps at
``ff_wcs_cold`` (now 169 ps) and by 96 ps at ``ss_bcs_hot`` (now 493 ps).

Two results are not checked here but matter elsewhere. Fed through the line, the receiver
misses the first strobe edge after parking at ``sf_hot_low`` and ``ss_bcs_hot``, as it does at
``ss_hot`` in the sign-off run. The four-cycle preamble absorbs one edge, so the lane loses no
bit, but the receiver has no margin on that edge at the slow hot corners. Code 0 falls to
6.8 mV at ``ss_bcs_hot`` and 7.4 to 7.6 mV at the hot, low-supply skewed corners. No row holds
code 0 away from ``tt``. Both points are kept with the open items on the first edge and on
code 0 at the corners. The disabled block's current rises to 2.0 to 3.9 uA at 125 C with
skewed transistors, against at most 815 nA at ``ss_bcs_hot``, and no row holds it either.
