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
     - Pending: logic bench case with a DQ stuck low.
   * - DR-6
     - high
     - Both strobe lines parked low leave ``strobe_rx`` inside its hysteresis band, so it can
       wake with a false edge.
     - Park p low and n high, clear ``en`` after parking, set it while parked, four-cycle
       preamble.
     - Row ``strobe_wake_edges`` (transistor wake-up in ``blocks``) met at all five corners;
       the model's idle case is pending.
   * - DR-7
     - medium
     - At ``ff_cold`` the line spans about 1.1 UI, so training can centre up to 83 ps off the
       eye when the passing run is cut by code 0 or 63.
     - Carried in the sampling budget; the model prints the trained margin.
     - Pending: row ``train_margin`` and a logic case with a wrapped eye.
   * - DR-8
     - medium
     - CI takes about 130 CPU-minutes, so 30 minutes on 8 cores but about 75 on 2.
     - State both figures; circuit faults aim at ``blocks`` rows.
     - CI prints its wall time and core count at the end of every run. The whole sign-off run
       took 28 minutes on 8 cores (190 CPU-minutes), so about 95 minutes on 2 cores, inside the
       120-minute limit but with little room. The lane costs about 10 s of CPU per nanosecond.
   * - DR-9
     - medium
     - A model eye taken from another stimulus than the lane's would differ by its patterns.
     - The comparison uses the lane's own bits and aggressor patterns.
     - Pending: rows ``model_eye_height`` and ``model_eye_width``.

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
     - Pending (logic and model).
   * - R2-2
     - medium
     - Idle entry parks the drivers while the last word is still in the serialiser, and the
       last odd bit is never captured.
     - Drain the serialiser, send a postamble, then park; postamble plus preamble a multiple of
       eight strobe cycles.
     - Pending (logic, model, idle).
   * - R2-3
     - medium
     - Idle exit waits ``settle_words`` (8) while bias and VREF may need longer, and the model
       wakes instantly.
     - ``blocks`` measures the ``strobe_rx`` and ``vref_dac`` wake times; the model must hold
       those outputs invalid for that time and exit must wait longer.
     - Wake times in ``blocks``; the model and the exit wait are pending.
   * - R2-4
     - high
     - No block could park the strobe pair with p low and n high, so idle would leave zero
       differential at ``strobe_rx``.
     - The launch muxes take ``run`` (p) and its complement (n) on d0, retimed by a flip-flop on
       the 1 GHz clock, with d1 tied to 0 and 1.
     - The transistor lane launches its strobe this way; the idle run itself is pending.
   * - R2-5
     - medium
     - Divider reset released near a 1 GHz edge can leave one DQ's dividers a cycle late, two
       bits out of place.
     - Release the divider reset through a synchroniser on the 1 GHz clock to every DQ in the
       same cycle, or share one chain per byte.
     - Pending (byte level).
