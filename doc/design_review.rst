Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it and reported the faults below,
each with its failing case. A second review of the plan later added the cases R2-1 to R2-5. Each
row names the test or run that covers it; "pending" means the part is not built yet, and the case
is then also a row of ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Hysteresis goes as n·kT/q, so a 30 mV top code at 27 °C reads about 40 mV at ``ss_hot``,
       over the 40 mV bar.
     - Codes of 10/16/22/28 mV at tt, so the top code stays inside 20 to 40 mV over temperature.
     - ``blocks`` prints all four codes; row ``strobe_hysteresis_top`` met at all five corners
       (25.2 to 37.1 mV, schematic). The codes were re-centred to 15/22/29/36 mV at tt, because the
       simulated spread did not follow n·kT/q (design notes).
   * - DR-2
     - high
     - End taps placed exactly on 30% and 70% miss at the slow corners, because rppd heads and
       the enable switches move the ends.
     - A string of 45 + 63 + 45 equal units (29.4% and 70.6%), enable switches under 0.1% each.
     - Rows ``vref_low``, ``vref_high``, ``vref_codes`` met at all five corners (29.42 to
       29.45% and 70.56 to 70.58%, schematic).
   * - DR-3
     - high
     - A delay budget with the slow step on the 25 ps bar fails once drive strength and load
       spread are counted (largest slow step 27.5 ps).
     - Mean step at least 8.3 ps at ``ff_cold`` and at most 20.5 ps at ``ss_hot``, switched
       MOS-gate loads.
     - Rows ``delay_range``, ``delay_step_slow``, ``delay_monotonic`` met at all five corners
       (schematic); ``blocks`` prints the mean step at each corner, and the slow-to-fast ratio is
       1.85 (``ss_hot`` over ``ff_cold``).
   * - DR-4
     - high
     - One tied mux fed both strobe drivers, so the pair moved in phase and no slicer was clocked.
     - Two launch muxes in opposite senses.
     - Row ``prbs_tt`` on the transistor lane; the lane prints the differential strobe swing at
       the receive pads (``strobe_swing_mv``, 2.4 V peak to peak at tt).
   * - DR-5
     - high
     - A self-synchronising PRBS7 checker passes an all-zero stream, so a DQ stuck low trains.
     - A word whose last seven bits are all zero fails.
     - Logic bench case ``stuck_low``: DQ 3 never passes, training sets its error bit and times
       out parked (``logic_failures``, ``logic_cases``).
   * - DR-6
     - high
     - Both strobe lines parked low leave ``strobe_rx`` inside its hysteresis band, so it can
       wake with a false edge.
     - Park p low and n high, clear ``en`` after parking, set it while parked, four-cycle
       preamble.
     - Row ``strobe_wake_edges`` (transistor wake-up in ``blocks``) met at all five corners; the
       model's idle run (``idle_exit``, ``idle_codes``) parks and wakes the pair at every corner.
   * - DR-7
     - medium
     - At ``ff_cold`` the line spans about 1.1 UI, so training can centre up to 83 ps off the
       eye when the passing run is cut by code 0 or 63.
     - Carried in the sampling budget; the model prints the trained margin.
     - Row ``train_margin`` at all five corners, and the logic bench's ``strobe_cut`` case, whose
       longest passing run is cut by the end of the delay range.
   * - DR-8
     - medium
     - CI takes about 130 CPU-minutes, so 30 minutes on 8 cores but about 75 on 2.
     - State both figures; circuit faults aim at ``blocks`` rows.
     - CI prints its wall time and core count at the end of every run. With the extracted
       receiver, the flow, the 2.4 Gb/s lane and the divider sweep, the rows alone took 78 minutes
       on 8 cores (run of 2026-12-21), and the last whole run before those additions 6942 s. The
       CI run that landed them ran out of its two hours in the fault on ``train_margin``, which
       reruns ``blocks`` at five corners on two cores. ``blocks`` now runs three blocks at once at
       a lower priority, the divider sweeps run in the lane bench and the 2.4 Gb/s lane
       is ``make lane24``. The rows then took 47 minutes (2798 s) in the clean-clone run of
       253e74f. Still over the aim of 30 minutes; the datasheet gives the figures. The lane
       costs about 10 s of CPU per nanosecond.
   * - DR-9
     - medium
     - A model eye taken from another stimulus than the lane's would differ by its patterns.
     - The comparison uses the lane's own bits and aggressor patterns.
     - Rows ``model_eye_height`` and ``model_eye_width`` at all five corners.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - At ``ss_hot`` the delay range spans more than two UI, so training can centre one UI late
       and the self-synchronising checker still passes the slipped words.
     - After training, a framed word must arrive at its own bit position; model and idle rows
       compare words sent against words received at a fixed position.
     - The logic ends training with a framed word (0xF948) accepted only at an even offset on
       every DQ, and sets the slip from it; the logic bench's ``late_ui`` case and the lane's
       ``framing_errors`` at every corner. The idle run compares user words sent and received at
       the trained latency (``idle_exit``).
   * - R2-2
     - medium
     - Idle entry parks the drivers while the last word is still in the serialiser, and the
       last odd bit is never captured.
     - Drain the serialiser, send a postamble, then park; postamble plus preamble a multiple of
       eight strobe cycles.
     - The sequencer takes idle with the last word, keeps the strobe running over its two halves
       and a four-cycle postamble, parks, then clears ``en``; exit sends a four-cycle preamble. The
       logic bench's ``idle``, ``idle_at_once`` and ``idle_in_training`` cases measure the postamble
       and preamble at the model's inputs and compare every user word sent, the last before idle
       and the first after it included; the model's idle run in ``blocks`` (``idle_exit``,
       ``idle_codes``) does the same at every corner.
   * - R2-3
     - medium
     - Idle exit waits ``settle_words`` (8) while bias and VREF may need longer, and the model
       wakes instantly.
     - ``blocks`` measures the ``strobe_rx`` and ``vref_dac`` wake times; the model must hold
       those outputs invalid for that time and exit must wait longer.
     - ``blocks`` measures both wake times at every corner, VREF's with the byte's load. The model
       takes them as parameters: a strobe edge or a slicer decision before they have passed is
       counted as a violation and decided at random, and ``strobe_rx``'s output drops the pair's
       edges until it has woken. Exit waits WAKE (default 64 ns, at least 56 ns) with the pair
       parked; the logic bench's cases check the wait against the slower wake time, and
       ``idle_exit`` and ``idle_wake_margin`` fail if a word is lost or the wait is short (see
       RS-7).
   * - R2-4
     - high
     - No block could park the strobe pair with p low and n high, so idle would leave zero
       differential at ``strobe_rx``.
     - The launch muxes take ``run`` (p) and its complement (n) on d0, retimed by a flip-flop on
       the 1 GHz clock, with d1 tied to 0 and 1.
     - The transistor lane launches its strobe this way, and the model's idle run parks it.
   * - R2-5
     - medium
     - Divider reset released near a 1 GHz edge can leave one DQ's dividers a cycle late, two
       bits out of place.
     - Release the divider reset through a synchroniser on the 1 GHz clock to every DQ in the
       same cycle, or share one chain per byte.
     - ``reset_sync`` (two kit flip-flops on the 1 GHz pair ahead of the DQ clock buffers and a
       ``buf_8`` for the byte's ``rstb``). The lane bench, alongside its block runs, sweeps the
       asynchronous release over one 1 GHz period at every corner with a near and a far DQ (each a whole ``tx_serial8``, the
       other six as load) and counts the points where their first ``clk250`` edges fall in
       different cycles: none with the synchroniser, one to three with a direct release. The
       model runs the eight DQ on one ``clk_ser`` and frames all of them at one slip and offset.
       The transistor lane releases its own dividers from a bench source at a fixed time.

Lane review
-----------

The first transistor lane (every block as transistors, all five corners on the schematic) was
read as a designer would: its netlists, benches and waveforms, a rerun at tt, short block runs and
mutations of the measurement code. The plan was changed after it (strobe buffer, byte loads,
framing by a transmit slip, hysteresis range), and the change was reviewed again (LC rows below).

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - high
     - Each strobe phase drives 8 slicers, 8 capture flip-flops and the byte's route, but the lane
       gave it one of each. With that load at ``ss_cold`` ``dqs_d`` swung only 0.14 to 0.80 V and
       3 of 9 decisions were wrong.
     - New leaf block ``strobe_buf`` sized for about 260 fF a phase. The lane and the delay
       sweep load each phase with its own slicer and flip-flop near, a 400 um route (70 ohm,
       80 fF) and the other seven DQ as ``m=7`` instances at the far end.
     - ``blocks`` prints ``strobe_buf_far_edge_ps`` (at most 53.7 ps, ``ss_hot``) and
       ``strobe_buf_far_swing_mv`` at every corner, bounded by flags of 60 ps and 1080 mV; rows
       ``prbs_tt`` and ``prbs_all`` run with the byte load.
   * - LR-2
     - high
     - The comparison accepted any of 127 rotations and the delay code was chosen modulo one UI,
       so a lane one UI late or with its strobe phases swapped passed.
     - Errors are counted at the framed bit position: each decision is mapped to the serial
       position it samples, the even slicer's captures are filed as the even bits of each word,
       and a one-bit transmit slip puts an even bit under the even slicer.
     - ``lane.errors`` and ``lane.framing_errors`` (flag, 0) at every corner; the tests
       ``test_framed_errors_one_ui_late_or_swapped_phases_count_errors`` and
       ``test_analyse_counts_errors_framing_and_a_closed_eye`` give errors for a lane one UI late
       and for swapped phases.
   * - LR-3
     - high
     - Hysteresis codes of 15/22/29/36 mV at tt (5.1 to 25.2 mV at ``ff_hot``) miss the
       programmable range of 10 to 30 mV, because the PMOS tail has 10 to 60 mV of headroom at
       a VDD/2 common mode.
     - The PMOS pair sits behind a 2/3 rppd attenuator at about 0.4 V, so its tail keeps
       0.21 V at ``ss_cold``; the reference runs near its zero-TC density, and NMOS mirrors feed a
       PMOS latch. Codes of 10.0/16.5/23.3/30.1 mV at tt and a top code of 26.1 to 30.3 mV over
       the corners (``blocks``, schematic).
     - Rows ``strobe_hysteresis_low_tt``, ``strobe_hysteresis_high_tt`` and
       ``strobe_hysteresis_top`` at every corner.
   * - LR-4
     - medium
     - With 8 slicers per strobe edge on one ``vref_dac`` at ``ff_cold``, VREF at the decisions
       spans 25 mV and its mean falls 17 mV, and the lane compared bits while VREF still settled
       from power-up.
     - The string is four times stiffer (2.55 kOhm, 470 uA at tt) with 6 pF on ``vref``, for
       26 fJ/bit more. With the byte's 16 slicers the spread at the decisions is 5.6 to 7.6 mV and
       the droop within 1.3 mV at the five corners, and a full-scale step settles in at most
       45.7 ns (``ss_cold``) against the 64 ns of ``settle_words``.
     - ``blocks`` prints ``vref_spread_mv``, ``vref_droop_mv`` and ``vref_settle_byte_ns`` at
       every corner; the lane starts from its operating point, so VREF starts at its code's
       value (``lane.vref_mv``).
   * - LR-5
     - medium
     - The slicer's boosted tail reaches -0.316 V at ``ff_cold``: 1.52 V across the tail and a
       latch PMOS, against the kit's 1.6 V.
     - The kit's safe-operating check is on in the slicer and lane decks. The slicer's latch stacks were reordered and the ``m=7`` instances pass ``copies=7``,
       so the byte's slicers keep their boost charge. The slicer bench prints no warning and a
       peak stress of at most 1.556 V (``ss_cold``). At crossed corners (``sf``, and ``fs`` at
       1.26 V with ``wcs`` passives) the boost node overshoots and the check warns (up to 1594
       warnings, 1.61 V): open, listed as ``review_slicer_soa_crossed``. In the lane the models
       also warn on Newton trial solutions (7546 at tt, with values up to 4.9 V that no accepted
       point reaches), so the lane prints its count and a flag holds the stress read from the
       accepted points (1.49 V at tt with the first-cut slicer).
     - ``blocks.slicer_soa_warnings`` and ``blocks.slicer_stress_peak_v``; ``lane.soa_warnings``
       and ``lane.slicer_stress_v`` (flag, at most 1.6 V) at every corner.
   * - LR-6
     - high
     - The code behind the lane's figures was untested: errors hard-coded to 0, a closed eye
       through ``abs()``, energy halved, a doubled delay range, the mean step printed as the
       largest, reversed hysteresis codes and wake edges fixed at 0 all passed the tests.
     - Tests on synthetic waveforms with known answers for each figure.
     - ``tests/test_lane.py`` (errors, framing, a closed eye at -100 mV, energy of each supply),
       ``tests/test_strobe_delay.py`` (range, largest and smallest steps, rise and fall tables),
       ``tests/test_strobe_rx.py`` (code order, top code, halved or doubled hysteresis, wake
       edges); each listed mutation was applied to a copy and failed a test.
   * - LR-7
     - medium
     - Figures that flag a broken block were judged by nothing: the falling-edge delay table,
       ``slicer_decision_errors``, ``slicer_overdrive_search_failed`` and the serialiser's order
       errors.
     - Bounds on each flag in ``sigla/bench.py``: the ``blocks`` and ``lane`` benches exit
       non-zero when a flag is out of bounds or missing, so every row of that corner fails.
       signoff's ``[[goal]]`` sees only the rows' figures, so it cannot hold these.
     - ``tests/test_bench.py``; the flags are ``delay_fall_step_min_ps``,
       ``delay_fall_step_max_ps``, ``delay_fall_range_ps``, ``delay_fall_tracking_ps``, the
       ``strobe_buf`` edge, swing, duty cycle and phase skew, ``slicer_decision_errors``,
       ``slicer_overdrive_search_failed``, ``slicer_soa_warnings``, ``slicer_stress_peak_v``,
       the VREF byte figures, ``serialiser_errors``, ``ser_mux2_order_errors``,
       ``ser_mux2_hr_order_errors``, ``clk_div2_early_toggles``, and the lane's
       ``framing_errors`` and ``slicer_stress_v``, at every corner.
   * - LR-8
     - medium
     - The wake-edge counter had a 30 to 70% dead band, so a 200 ps runt to 0.80 V while parked
       counted no edge.
     - Every excursion above 30% of VDD while parked counts.
     - ``test_wake_counts_a_runt_inside_the_old_dead_band`` and
       ``test_measure_reports_a_runt_while_parked``; row ``strobe_wake_edges``.
   * - LR-9
     - medium
     - The project's ngspice runner killed a run after 1800 s of wall time, below the lane
       bench's 30 minutes, and the lane's transient took 16 to 19 minutes.
     - The runner has no wall-clock limit of its own; the lane bench has ``minutes = 60``.
     - The lane's CPU time at each corner and the CI wall time, in the README. The lane's
       control block also ends with ``quit``, because batch ngspice otherwise runs the deck's
       ``.tran`` a second time.

Review of the plan change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LC-1
     - high
     - Framing by the delay line alone fails: the slow corners' codes put bit 0 in opposite
       slicers, and correcting one UI takes 43 codes at tt and 58 at ``ff_cold``.
     - A one-bit slip of the transmitted data in the 16:8 stage, set by a framed word at the end
       of training; until the lane takes the trained slip, its rule picks the slip from the
       predicted sampling position.
     - ``lane.slip`` and ``lane.framing_errors`` at every corner; the logic bench's ``late_ui`` case (an eye one UI off the framing ends with the slip
       flipped and no errors); the lane runs on the slip that the logic found on the model.
   * - LC-2
     - high
     - A 30 mV top code at tt with a constant-gm bias in weak inversion goes as n·kT/q and
       reaches about 40.2 mV at ``ss_hot``.
     - A bias that keeps I_B/g_m flat over temperature.
     - Row ``strobe_hysteresis_top`` at every corner and the two tt rows; the reference runs near its zero-TC density, and the top code spans 26.1 to 30.3 mV
       over the five corners and 25.6 to 32.7 mV at the crossed corners (schematic).
   * - LC-3
     - medium
     - A local VREF filter helps only above about 250 fF per DQ, and eight of them double the
       DAC's settling past ``settle_words``.
     - The string's resistance was lowered four times together with the added capacitance
       (6 pF), so a full-scale step with the byte's load settles in 27.7 to 45.7 ns over the five
       corners, under the 64 ns of ``settle_words``.
     - ``vref_settle_byte_ns`` at every corner in ``blocks``; the lane starts VREF settled.
   * - LC-4
     - medium
     - Two ``m=7`` slicers on the victim's pad add 210 to 280 fF to its far end and kick it at its
       own decision instant.
     - The ``m=7`` pair takes its data from a bench source with the victim's pattern and the
       far-end edge (``vbyte_dq`` in the lane deck).
     - The lane deck; rows ``model_eye_height`` and ``model_eye_width``.
   * - LC-5
     - medium
     - A ``strobe_buf`` sized for 150 fF carries about 260 fF, and a lumped ``m=7`` load has no
       far pin to measure.
     - Sized for 260 fF; the route is a wire load between the near and far instances.
     - ``strobe_buf_far_edge_ps`` at every corner (35.1 to 53.7 ps, flag at 60 ps).

Review of the specified slice
-----------------------------

The slice as specified (every row met at the five corners, ``strobe_rx`` extracted) was read as a
designer would: its netlists and benches, short block runs at tt and ``ss_cold`` with their
waveforms, the receiver's hysteresis over 30 mismatch samples of its extraction, the logic bench
with added register cases, the model with altered wake times, the OpenROAD run and its reports,
and mutations of the measurement code. The capture timing of RS-1 was met by moving the capture
flip-flop to the slicer's own strobe phase, and the slicer's stress (RS-2) by its redesign with a
bounded kick.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RS-1
     - high
     - At ``ss_cold`` the slicer's output crosses mid-supply 292 ps after its clock with 50 mV of
       overdrive, and the capture flip-flop on the opposite strobe edge accepts it only until
       about 320 ps. The printed least overdrive (13.3 mV) is that flip-flop going metastable.
     - Timing: the capture flip-flop moved to the slicer's own strobe phase, one period after
       the decision, which the slicer's SR latch holds through precharge. The slicer's own
       redesign (stress) is pending.
     - Row ``slicer_capture_slack``: 418 ps at ``ss_cold`` (``signoff sim blocks``, schematic),
       worst of codes 0, 31 and 63; the other four corners from the slicer block alone, as the
       design notes give.
   * - RS-2
     - high
     - The boosted tail drives ``set_b`` to -0.42 V at ``ss_cold`` (1.556 V across a device) and
       overstresses devices at the crossed corners.
     - A bounded kick: the kick inverter falls with the clock and a delayed clock grounds the
       boost node about two gate delays later, with a PMOS pair for the low codes (design notes,
       fourth attempt).
     - Row ``slicer_stress``: 1.312 to 1.432 V at the five corners (schematic, ``python3 -m sigla.bench blocks --only slicer`` at each corner, 2026-12-23); the crossed
       corners print no warning and peak at 1.432 V (``doc/crossed_corners.rst``).
   * - RS-3
     - medium
     - Hysteresis does not follow the thesis's equation (it predicts 62 to 95 mV at the pads, 10.8
       and 32.4 mV are measured), and nothing held hysteresis over mismatch (6.0 to 13.3 mV and
       24.8 to 35.9 mV over 30 samples of the extraction at tt).
     - The mismatch bench sweeps the lowest code as well as the top one; the design notes give
       the equation that the circuit follows, checked against the four codes.
     - Rows ``strobe_hysteresis_top_mismatch`` and ``strobe_hysteresis_low_mismatch`` over the 30
       samples of ``strobe_offset``, which signoff runs at tt alone, because a row with samples and no
       corners runs there; the design notes' "Hysteresis of the present
       circuit" (the equation within 0.13 mV of the four codes at tt, schematic).
   * - RS-4
     - high
     - A dwell of 0 words trained a dead link and reported success, because the probe ended
       without comparing a word.
     - DWELL stores at least 4 words, and a probe that compared no word fails every DQ.
     - Logic bench cases ``dwell_zero`` (closed eye, must fail with its error bit and never report
       trained) and ``long_dwell_closed``; row ``logic_failures``.
   * - RS-5
     - medium
     - The idle-exit wait was the training settle with no floor: with a settle of 1 word the model
       counted 350 wake violations and lost every user word after exit.
     - Its own register WAKE (default 8 words, floor 7 words, 56 ns) for bring-up and idle exit.
     - Logic bench case ``idle_short_settle`` (settle and wake written as 1 at ``ss_cold``: WAKE
       reads 7 and no word is lost); every case checks the wait against the slower wake time;
       row ``idle_wake_margin``.
   * - RS-6
     - medium
     - The per-phase time-out did not grow with settle and dwell, so a dwell of 64 words on a
       healthy eye ended in the fail state.
     - A phase runs for at least 64 x (settle + dwell + 4) + wake words, whatever TIMEOUT holds.
     - Logic bench case ``long_dwell`` (dwell 64 on a healthy eye trains), and
       ``long_dwell_closed`` still times out.
   * - RS-7
     - high
     - The idle-exit figure could not fail: with ``vref_wake_ns`` at 0 or 70 ns the model still
       printed 13 word clocks, no violation and no lost word.
     - The model takes ``en`` at the sequencer's state change, drops ``strobe_rx``'s edges and
       decides at random against VREF until their wake times, and measures the wait to the first
       pair edge on exits at eight request phases.
     - ``test_model.py`` runs the model with a wake of 150 ns on either block and sees lost words and
       a negative margin; rows ``idle_exit`` and ``idle_wake_margin`` at every corner.
   * - RS-8
     - medium
     - The VREF search never found an edge in the bench, because the VREF range lies inside the
       eye, so its failing-edge branches never ran.
     - A bench case with a narrowed eye.
     - Logic bench case ``narrow_eye`` (a larger least overdrive and an offset in a copy of the tt
       parameters): the search finds both edges and centres between them, and each probe is checked.
   * - RS-9
     - medium
     - The model's agreement covered the transmit side and the channel only, and the bathtub's
       noise and jitter were allowances.
     - The lane and the model print the sampling margin on the same bits; the bathtub takes its
       noise and jitter from ``.noise`` runs.
     - Row ``model_margin_error`` at every corner. The first comparison found the model's receive
       delay 63 ps short at tt (26.8%), because ``strobe_rx``'s delay was measured with 60 ps
       edges; it is now measured through the strobe path (design notes, Model). The bathtub
       takes the slicer's noise and the strobe path's jitter from ``.noise`` runs at its corner
       (``python3 -m sigla.noise``, ``test_noise.py``): 0.55 mV and 1.23 ps rms at tt (schematic).
   * - RS-10
     - medium
     - The logic bench trained on committed parameters of the schematic receiver, and their
       header said "from the schematic" whatever netlist the run used.
     - The header names the netlist that the run simulated, and ``make params`` writes the files
       from the ``blocks`` bench under ``signoff sim`` (extracted ``strobe_rx``).
     - The headers of ``model/params/*.txt``; ``test_model.py`` checks the netlist's name.
   * - RS-11
     - medium
     - Five mutations of the measurement code survived the tests.
     - Known-answer tests for each.
     - ``tests/test_lane_stress.py``, ``tests/test_eye.py`` and added cases in
       ``tests/test_strobe_rx.py`` and ``tests/test_results.py``; each mutation was applied to a
       copy and failed a test.
   * - RS-12
     - low
     - The datasheet took its figures from three runs, held CI history and listed misses that had
       no pending row.
     - One run for every table and plot, the history in the design notes, every miss a pending row.
     - Reading; the datasheet names its run.
   * - RS-13
     - low
     - Return loss is taken against 50 ohm as specified, while the line is 56-j41 ohm at 1 GHz,
       against which the driver's return loss is about 8.7 dB.
     - The specified row stays; ``blocks`` prints the return loss against the line as
       information.
     - ``driver_return_loss_line_db`` and the line's impedance at every corner in ``blocks``
       (information, in the datasheet's results).
   * - RS-14
     - high
     - A clean-clone ``.ci/run`` took 6438 s and 719 CPU-minutes on 8 cores, 13 minutes inside
       its two hours.
     - ``blocks`` keeps only the blocks of its rows and the model, the flag-only blocks run in the lane
       bench, every ngspice run takes a bench slot, and the benches print their CPU. KLU was tried
       on the lane and left out, because its operating point failed at ``ss_cold``.
     - The datasheet's CPU-minutes of each bench. The clean-clone run of 8a5a7ac took 3804 s on 8
       cores; the landing runs of e5c12c5 and 47d73c6 took 3585 s and 3462 s on 8 cores, under
       60 minutes, every fault caught. The run of 89ac84d, with the slicer's offset bench added,
       took 3940 s with a separate check beside it (``ci_wall_time`` in ``signoff/pending``).
   * - RS-15
     - medium
     - Nothing measured the slicer's offset, so row ``slicer_offset`` had no bench, and the model's
       assumption that the nominal offset lies inside the least overdrive rested on no figure.
     - A bench that ramps ``inp`` across VREF at code 31 both ways at 1 GHz, with the capture
       flip-flop on ``q`` and VREF behind the DAC's output resistance and hold capacitor, and
       reads the trip points at the pins.
     - Row ``slicer_offset`` over 30 samples at tt: -8.18 to 13.78 mV (sigma 6.13 mV, schematic,
       ``signoff sim signoff/sigla.toml slicer_offset --samples 30`` on 2026-12-22). The same samples at the other four corners span -9.61 to 15.17 mV, one
       sample 0.17 mV over at ``ff_cold`` (open: ``slicer_offset_corners``).
       The nominal offset of 3.0 mV at tt exceeds the 2.3 mV least overdrive that the model
       takes there and adds no offset for (open: ``review_slicer_model_offset``).
       ``tests/test_offset.py`` holds the measurement to known answers, the sign and the warm-up
       decision.
   * - RS-16
     - high
     - A delay code step across a coarse boundary with the strobe running loses a pulse at
       ``ss_hot`` and ``ss_cold``.
     - Module-local fine loads, so a step moves one unit.
     - Rows ``delay_step_lost_pulses`` and ``delay_step_short_phases``, every corner.

Review of the change after the specified slice
----------------------------------------------

The plan for the slicer's redesign and the read path was read again by concrete cases and budgets.
Every finding below is open, because the parts it bears on are not built yet. Each is a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Will be covered by
   * - RC-1
     - high
     - A read burst that ends with the pair parked gives the last bit's capture no strobe edge,
       and a floating read pair drifts into the hysteresis band after about 30 ns.
     - A toggling postamble of one cycle, the gate closed after its last falling edge, the pair
       parked half a word more before ``oe`` falls.
     - ``gate_false_edges`` at every corner on the read lane; a read burst's last word compared
       (open: ``read_path``). The read framing block alone compares the last word of each burst at
       offsets 0, 1, 7 and 15 (``python3 -m sigla.read_logic``).
   * - RC-2
     - high
     - Gate training that centres on the passing span lands before the preamble when bursts are
       close.
     - Find the first rising edge in 500 ps steps and open the gate 1 ns before it in a parked
       preamble of 2 ns.
     - ``gate_margin`` at least 500 ps (model); a logic case with short gaps between bursts
       (open: ``read_path``). The gate training block alone opens 1 ns before the first edge at
       five latencies, and the read FIFO alone takes bursts 1.5 ns apart
       (``python3 -m sigla.read_logic``).
   * - RC-3
     - high
     - A rail-to-rail StrongARM with no boost at ``ss_cold`` and VREF code 31 has about 0.52 V of
       gate drive, so a 100 ps slack on the opposite edge could never be met.
     - A bounded kick or another front end, every device inside 1.5 V, the slack at 50 mV of
       overdrive, capture possibly one period later.
     - ``slicer_capture_slack`` (479.8 ps or more) and ``slicer_stress`` (1.432 V at most) at the
       five corners (schematic, ``python3 -m sigla.bench blocks --only slicer`` at each corner, 2026-12-23).
   * - RC-4
     - high
     - A bidirectional deck roughly doubles the devices and simulates at least 254 compared bits
       and a turnaround, about 2.6 times the lane's device-time.
     - Cost every deck as devices times simulated ns from a KLU run before it joins CI; write and
       read lanes may run side by side.
     - CI wall time and each bench's CPU-minutes in the datasheet (open: ``read_path``).
   * - RC-5
     - medium
     - Copying the write framing to reads flips the transmit slip on an odd read offset and moves
       every later write word by one bit.
     - Reads are framed on the receive side by a read bit offset; read training never touches the
       write slip.
     - A logic case in which write and read need opposite parities (open: ``read_path``). The read
       framing block has no slip input.
   * - RC-6
     - medium
     - An idle request during a read burst parks the controller's drivers while the memory still
       drives, and cuts a strobe pulse at an open gate.
     - An idle request during a read is taken after the gate has closed.
     - A logic case with an idle request mid-read (open: ``read_path``).

Review of the repairs and the slicer's third attempt
----------------------------------------------------

The slice after the repairs was read again by four readers side by side (the slicer with hand
numbers from the kit's mismatch coefficients, the logic, model and bench, the documents and
tests, and CI's time), with a clean-clone CI run, slicer runs with every node written and a
mutation round on the measurement code. The slicer's own findings (RR-2 to RR-5 and RR-7) were
answered by its redesign with a bounded kick, and the logic's RR-9 and RR-10 by a SETTLE floor,
VREF settling in the model and the logic bench's new checks and cases.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RR-1
     - high
     - The slicer bench's stress figure read three node pairs, while the row holds every terminal
       voltage of every device. Computed over every device the same runs read up to 152 mV more.
     - The figure is the largest of the six terminal voltages of every device of ``spice/slicer.sp``
       over each run after warm-up, with the worst device, pair and run printed, and the
       full-swing data goes from 0 to VDD through its source.
     - ``blocks`` prints ``slicer_stress_peak_v`` from every device at the five corners. With the
       redesigned slicer it reads 1.354, 1.312, 1.314, 1.410 and 1.432 V at tt, ``ss_hot``,
       ``ss_cold``, ``ff_cold`` and ``ff_hot`` (schematic, ``python3 -m sigla.bench blocks --only slicer`` at each corner, 2026-12-23). ``tests/test_slicer.py``
       holds known answers in which ``q`` over ``xq_down``'s gate and ``mid_p`` below vss set the
       peak.
   * - RR-2
     - high
     - The SR latch's ``qb`` floats during the common-mode fall and overshoots VDD by 0.25 V.
     - A push-pull output stage: each output is pulled up from its own latch node and down through
       an inverter from the other, with weak keepers through precharge.
     - The every-device stress figure of RR-1, met at the five corners.
   * - RR-3
     - high
     - The third attempt (no boost, clocked discharge of the mid nodes) cannot meet the offset row
       by area, because the latch's mismatch reaches the input divided by about 1.
     - Keep the integrating StrongARM and size its pair for offset.
     - ``slicer_offset`` at tt: -5.31 to 14.05 mV over 30 samples (``signoff sim slicer_offset
       --samples 30``, 2026-12-23); the other corners are open (``slicer_offset_corners``).
   * - RR-4
     - high
     - A kick that is independent of VDD still overstresses with the data at the rail, and today's
       kick grows with VDD.
     - A kick bounded in time: it meets the pair's charge as the tail opens (about -0.16 V at
       ``ss_cold``) and a delayed clock grounds the boost node for the rest of the evaluation.
     - ``slicer_stress`` at the five corners and the ten crossed corners, 1.432 V at most and no
       warning (``doc/crossed_corners.rst``).
   * - RR-5
     - medium
     - The boosted slicer's offset sigma is 6.1 mV, so the row holds on its 30 samples by draw.
     - The pair sized as in RR-3, the sigma printed beside the row.
     - ``slicer_offset`` at tt, sigma 5.0 mV printed beside the row; the latch's share keeps the
       sigma above the pair's 2.1 mV, so about 3% of slicers exceed +-15 mV (open:
       ``slicer_offset_corners``).
   * - RR-6
     - medium
     - The lane at ``ss_cold`` needed a ``.nodeset`` on the capture flip-flops, whose reset was tied
       high, and one slicer of each pair evaluated at the operating point.
     - The capture flip-flops reset from the bench's ``rstb``, which also holds the strobe pair
       parked through the operating point, and ``.ic`` on the slicer outputs matches that state.
       No ``.nodeset`` is left. The same start gives KLU its operating point.
     - The transients start from the reset state at the five corners on both solvers, and a
       comparison of the two on the same codes gave the same bits, errors, framing errors and
       codes and every other lane figure within 0.83% (design notes, "Lane"), so the lane runs on
       KLU; the clean-clone CI run of 9acd52c ran it so at the five corners.
   * - RR-7
     - medium
     - The slicer bench changes its data at the clock's falling edge, so no bench decides against
       an input that flips while the latch regenerates.
     - The bench's data changes to the opposite bit half a UI after each clock edge, and the
       least overdrive is searched at codes 0 and 63 as well as at mid-swing.
     - Row ``slicer_resolve_slack`` met at the five corners with the redesigned slicer, 178.8 ps at
       ``ss_cold`` the least (schematic, ``python3 -m sigla.bench blocks --only slicer`` at each corner, 2026-12-23), and 177.6 ps at the crossed corner
       ``ss_bcs_hot``.
   * - RR-8
     - high
     - The reset test looked at the outputs at four instants and never started the sequencer, so a
       copy without the reset of ``high_half`` passed.
     - Every output is checked after every ``clk_ser`` edge through a bring-up on the stand-in
       model in Icarus, an idle round trip and a second reset.
     - ``tests/test_logic.py`` applies that slip as a deliberate-test-bug patch to a copy and
       requires the test to fail (``ser_data`` unknown at 43 ns); row ``logic_reset_unknowns`` on
       the clean logic (0 in the clean-clone CI run of 9acd52c).
   * - RR-9
     - high
     - SETTLE has no floor and the model's VREF follows its code at once, so a settle of one word
       trains on the model though VREF needs 27.6 to 45.7 ns.
     - A SETTLE floor of 8 words (64 ns) over the slowest loaded full-scale step, and VREF in the
       model that moves toward each new code with the block bench's settling time
       (``vref_settle_ns`` in the model's parameters).
     - Logic case ``short_settle`` (SETTLE written as 1 is floored and trains), and the bench's
       ``settle_wait`` check that every dwell starts at least ``vref_settle_ns`` after a code
       change (``python3 -m sigla.logic``, 22 cases, 2026-12-23).
   * - RR-10
     - medium
     - Two bench checks cannot fail, a one-code common eye reports trained, FAILDQ stays 0 when the
       DQ eyes do not overlap, and registers written during training are used live.
     - Compared bits at least the bits sent, maps checked against the model's eye, a minimum-eye
       register, FAILDQ for a DQ off the others, registers captured at start.
     - Logic cases ``skewed_dq`` (FAILDQ 0x08), ``one_code_eye`` (fails under MINEYE) and
       ``write_in_training`` (registers held from the start); ``maps`` checked against the bench's
       own sweep of the 64 delay codes; ``user_words`` and ``framed_bit_position`` need the bits
       due (``python3 -m sigla.logic``, 2026-12-23).
   * - RR-11
     - high
     - CI took 3691 s and 367 CPU-minutes on 8 cores. The driver fault reran ``blocks`` at five
       corners, the flow started late, the lanes' flag runs starved ``blocks``, and the lane's
       transient took 10.8 to 21.4 CPU-minutes a corner on the default solver.
     - The driver fault aims at a project row ``train_margin_tt``, the lock lists the flow and the
       logic first, the flag runs sit at nice 10, the tests run beside sign-off, and the lane's
       transient runs on KLU from its reset operating point.
     - The clean-clone CI run of d43dfdd took 2279 s and 292 CPU-minutes on 8 cores (rows
       2066 s, faults 197 s), every fault caught (the driver fault at tt, 32 ps against 75), the lane's transient 8.0 to 10.1 CPU-minutes a
       corner and 2.7 to 3.4 CPU-seconds a bit. That is inside the 40 minutes aimed at and over
       the specification's 30 (open: ``ci_wall_time``). The run of 9acd52c took 2450 s, before a
       block's independent runs went side by side.
   * - RR-12
     - medium
     - The plots came from an earlier run than the tables, ``make plots`` read folders that
       signoff does not write, RS-3 claimed five corners for rows run at tt, five RC rows named a
       pending key that did not exist, the CI row stated a 60-minute aim, and the lane slicers'
       1.6 V flag was shown as a limit.
     - ``make plots`` reads the folders of the last ``signoff run`` (``RUN=``), each caption names
       its command, and every claim says what ran. The lane's flag is labelled as a flag.
     - Reading of the datasheet, the README and this table against the clean-clone CI run of d43dfdd.
   * - RR-13
     - medium
     - Seven slips in the measurement code survived the tests, and tests compared values in
       seconds with ``pytest.approx``'s default tolerance.
     - A known-answer test for each slip, and values compared in ps, fF or pJ or with ``rel=``.
     - Each slip applied to a copy fails a named test (slip and test: the band without ``abs`` in the
       slicer offset's mixed band, ``test_offset.py``; the smaller setup and the dropped push-out,
       ``test_capture_timing.py``; the faster edge, the gain and the tail's factor of 2,
       ``test_noise.py``; the even phase alone, ``test_model.py``); the seven together fail 13 of
       675 tests. The strobe receiver's hysteresis keeps its sign on purpose and has no ``abs`` to
       drop, so the band slip was applied where ``abs`` stands.
   * - RR-14
     - high
     - The strobe path turns supply noise into sampling error (4.1 ps/mV at tt, 7.8 at
       ``ss_cold``), and every bench ties it to an ideal supply.
     - A regulated or replica-biased rail for the delay line, a supply-noise term in the budget
       and the model, and a bench that moves the path's supply.
     - ``strobe_supply_sensitivity`` and ``supply_margin`` (open: both rows in
       ``signoff/pending``).

Review of the plan change after the repairs
-------------------------------------------

The plan for the slicer's direction, the simulation cost and the read path was read again with
its rows as locked. Every finding but PC-2 is open until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Will be covered by
   * - PC-1
     - high
     - The controller's strobe path lags the pad by 3.2 to 8.2 UI, so with one toggling preamble
       cycle bits 0 to 4 of every read burst are never sampled.
     - A read preamble of at least the slowest lag in UI over two plus one toggling cycles.
     - ``read_prbs_all`` and ``read_model_prbs`` with every bit compared (open: ``read_path``).
   * - PC-2
     - high
     - The capture slack measures to an edge a period away, while the SR latch keeps only a
       decision resolved before its clock falls. Today's slicer leaves 77.5 ps at ``ss_cold``,
       code 0.
     - Row ``slicer_resolve_slack`` at codes 0, 31 and 63 with the data changing half a UI after
       the clock; the low codes on a PMOS pair.
     - Row ``slicer_resolve_slack`` met at the five corners by the redesigned slicer, whose PMOS
       pair sets the low codes (178.8 ps at ``ss_cold``, design notes).
   * - PC-3
     - high
     - A read transient of 8 bursts and a float costs 1.7 to 2 times the write transient, and the
       listed levers do not bring CI under 40 minutes with it.
     - One multi-word burst with one float, about the size of the write lane.
     - CI's wall time and the lane's CPU a bit in both directions (open: ``read_path``,
       ``ci_wall_time``).
   * - PC-4
     - high
     - A floating read pair toggles after about 16 ns of float, so gate training on a quiet model
       takes a noise edge for the preamble.
     - A first edge counts after 1.5 ns of steady low and the burst's own edge count; the model's
       float decays and picks up the aggressors.
     - ``gate_margin`` and ``gate_false_edges`` (open: both rows).
   * - PC-5
     - medium
     - An idle request while a read is in its latency parks the drivers into the memory's burst,
       and reset parks them the same way.
     - A count of reads outstanding, which idle, writes and parking wait for; the drivers float in
       reset.
     - Logic cases (open: ``read_path``).

Review of the supply-noise plan
-------------------------------

The plan for the sampling point under supply noise was read by concrete cases from the measured
sensitivities. Every finding is open until the regulated rail is built.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Will be covered by
   * - PS-1
     - high
     - A figure at the trained code depends on training and passes a negative slope.
     - The largest magnitude over codes 0, 31 and 63, both edges, the steeper half of +-30 mV.
     - ``strobe_supply_sensitivity`` with a known-answer test of a -4 ps/mV path (open).
   * - PS-2
     - high
     - A DC slope passes a regulator that rejects little at 50 MHz, and a regulator fed from an
       ideal source is never moved.
     - One moved source feeds every supply pin of the path and its regulator, from DC to 100 MHz.
     - ``strobe_supply_sensitivity`` (open).
   * - PS-3
     - high
     - A matched delay on the DQ path is not available, because the DQ reach the StrongARM as
       analog levels.
     - The lever is dropped.
     - Reading of the plan; no DQ-path delay is built.
   * - PS-4
     - high
     - A passing slope does not hold the margin when the supply drifts after training.
     - A model row for drift and noise after training, and a logic case with a drifting supply.
     - ``supply_margin`` (open).
   * - PS-5
     - high
     - Only a regulated or replica-biased rail reaches 1.5 ps/mV, and a lower rail moves the step,
       the monotonic room, the wake time and the read preamble.
     - Regulation of about 28 dB from DC to 100 MHz, with the delay rows and the idle wake
       measured on the regulated rail.
     - ``delay_range``, ``delay_step_slow``, ``delay_monotonic`` and ``idle_wake_margin`` on the
       regulated rail (open: ``sigla:spec:strobe_supply_sensitivity``).
