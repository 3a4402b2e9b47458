Sigla write data slice
======================

Sigla is the write data slice of an HBM-style stacked-memory port on a silicon interposer. One
slice carries a byte: eight DQ and one forwarded differential strobe at 2 Gb/s per pin over 4 mm
of interposer, with no far-end termination. It is built in IHP SG13G2 with sg13_lv devices only,
for VDD = VDDQ = 1.2 V ±5% from −40 to 125 °C. The controller side serialises a 16-bit word a DQ
at 125 MHz through an RTL 16:8 stage and three CMOS 2:1 stages into a source-series-terminated
driver. The memory side receives the strobe in a clockless hysteresis comparator, delays it by a
trained 6-bit code, and clocks two StrongARM slicers a DQ against a 64-code VREF. The logic
brings the byte up, trains the strobe delay and VREF, frames every word with a one-bit slip, and
parks the slice in idle with its codes kept.

.. list-table:: Key figures
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Source
   * - Data rate per pin
     - 2 Gb/s (2.4 Gb/s stretch, tt)
     - transistor lane
   * - Pins a byte
     - 8 DQ, DQS_P, DQS_N
     -
   * - Supply, temperature
     - 1.2 V ±5%, −40 to 125 °C
     -
   * - Channel
     - 4 mm interposer, 2.0 dB at 1 GHz, two aggressors a DQ
     - project model
   * - Energy per bit at tt
     - 2.10 pJ/bit
     - transistor lane
   * - Idle exit to the first error-free word
     - 14 word clocks at every corner, worst of eight request phases (limit 64)
     - model
   * - Bring-up time at tt
     - 5593 word clocks (44.7 us)
     - model with the real logic

Architecture
------------

Every DQ has the same transmit chain: the 16:8 stage and its slip in the logic, kit flip-flops on
``clk250``, ``ser_mux2`` 8:4 and 4:2 stages on the divided clocks, ``ser_mux2_hr`` at 1 GHz,
``tx_driver`` with eight legs and ``pad_esd``. The strobe pair leaves through two more
``ser_mux2_hr`` with their inputs tied in opposite senses, so it is edge-aligned with the data and
can be parked with p low and n high. The receive side of the byte shares one ``strobe_rx``, one
``strobe_delay``, one ``strobe_buf`` that spans the byte, and one ``vref_dac`` that serves all 16
slicers. The memory core's first deserialiser stage is a kit flip-flop behind each slicer, clocked
by the slicer's own strobe phase.

::

   controller die                        interposer, 4 mm        memory die
   logic --> 8 x [16:8, 8:4, 4:2, 2:1, tx_driver, pad] ==== DQ0..7 ====> pad --> slicer x2 --> core
     |                                                                    ^           ^
     +--> strobe_run --> 2 x [2:1, tx_driver, pad] ====== DQS_P/N ==> pad x2         |
                                                                          |           |
                         strobe_rx --> strobe_delay --> strobe_buf --> 16 slicer clocks
                                                vref_dac ----------> 16 slicer references

The README gives the one-DQ lane in more detail, and the design notes give the reasons for the
circuits.

Capture timing
..............

Each slicer decides on a rising edge of its strobe phase (``dqs_d`` for the even slicer,
``dqs_d_b`` for the odd one) and holds its output through the following precharge. Its capture
flip-flop in the memory core is clocked by the same phase and takes that decision one strobe
period (1000 ps at 2 Gb/s) later, on the edge that starts the slicer's next decision. The memory
core therefore needs the slicer's output one setup time ahead of that edge, and it must hold the
old value until the slicer's next output arrives, at least the flip-flop's hold after the edge.
The lane's latency from the word clock to the capture of a word's first bit includes this period.
The output stage keeps only a decision that has resolved before the slicer's clock falls and
precharge starts, and in the byte the next bit reaches the slicer about half a UI after its clock
edge, so the slicer's own deadline comes first: its ``q`` must cross mid-supply before the clock
falls, with the data already changing to the next bit.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure (ps)
     - tt
     - ``ss_hot``
     - ``ss_cold``
     - ``ff_cold``
     - ``ff_hot``
     - Limit
   * - ``q`` at mid-supply to the slicer's own clock fall, 50 mV overdrive, data changing half a UI after the clock, worst of VREF codes 0, 31 and 63
     - 267.7
     - 180.8
     - 178.8
     - 331.4
     - 318.9
     - at least 100
   * - capture slack, 50 mV overdrive, worst of VREF codes 0, 31 and 63
     - 632.3
     - 483.0
     - 479.8
     - 727.2
     - 698.9
     - at least 100
   * - kit flip-flop setup, worse data edge
     - 116
     - 173
     - 170
     - 86
     - 98
     -
   * - full-swing slicer clock-to-q less the flip-flop's hold, worse edge
     - 188
     - 235
     - 233
     - 138
     - 152
     -

The table is from the ``blocks`` bench of the run under Results (schematic). The first row binds,
with 178.8 ps left at ``ss_cold``. The capture slack is measured to the flip-flop's own clock
inverter, 24 to 30 ps ahead of the slicer's clock, so it is about 30 ps short of what the lane's
shared net gives. The capture adds one UI to the lane's latency
(9.55 to 10.63 UI over the five corners in the results, against 8.5 to 9.6 UI with the capture on
the opposite phase).

Ports
-----

Logic (``rtl/sigla_logic.sv``), one clock domain on ``clk_ser``:

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir.
     - Function
   * - ``clk_ser``
     - in
     - 250 MHz, from the byte's divider chain; the 125 MHz word clock is an enable inside
   * - ``rst_n``
     - in
     - asynchronous reset, released through a two-flop synchroniser
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[5:0]``, ``pwdata[15:0]``
     - in
     - register access, APB-style, 16-bit
   * - ``prdata[15:0]``, ``pready``
     - out
     - read data, always ready
   * - ``tx_word[127:0]``
     - in
     - user word, 16 bits a DQ, DQ 0 in the low bits, taken when ``tx_ready`` is high
   * - ``tx_ready``
     - out
     - a word is taken at this ``clk_ser`` edge (user data in run only)
   * - ``ser_data[63:0]``
     - out
     - 8 bits a DQ to the 8:4 stage, bit 0 first
   * - ``strobe_run``
     - out
     - strobe toggles when high, parks p low and n high when low
   * - ``dq_park``
     - out
     - DQ drivers pull their pads low
   * - ``rx_en``
     - out
     - enables ``strobe_rx`` and ``vref_dac``
   * - ``vref_code[5:0]``, ``delay_code[5:0]``
     - out
     - trained codes
   * - ``hyst_code[1:0]``, ``leg_code[7:0]``
     - out
     - ``strobe_rx`` hysteresis and driver legs, from the ANALOG register
   * - ``rx_data[63:0]``, ``rx_valid``
     - in
     - captures of the memory core's first stage, returned for training (8 bits a DQ a cycle)
   * - ``trained``, ``error``
     - out
     - run reached, or a loop failed

Analog pins of the slice:

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Dir.
     - Function
   * - ``clk1g``, ``clk1g_b``
     - in
     - 1 GHz clock pair, CMOS levels; each DQ buffers it in its own ``clk_buf``
   * - ``rstb``
     - in
     - divider reset, released through ``reset_sync`` on the 1 GHz clock
   * - ``dq[7:0]``
     - out
     - DQ pads, about 45 to 60 ohm source impedance at the default seven legs
   * - ``dqs_p``, ``dqs_n``
     - out
     - strobe pads, the same driver and pad as a DQ
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V; VDDQ equals VDD

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 70

   * - Address
     - Register
     - Access
     - Fields
   * - 0x00
     - CTRL
     - rw
     - [0] start (self-clearing), [1] user data in run, [2] idle request, [3] force codes
   * - 0x01
     - STATUS
     - ro
     - [0] trained, [1] busy, [2] VREF failed, [3] strobe failed, [4] time-out, [5] framing failed,
       [11:8] state, [12] VREF search done
   * - 0x02
     - CODES
     - rw
     - [5:0] VREF, [13:8] delay, [14] slip; a write sets the codes that force codes loads
   * - 0x03
     - ANALOG
     - rw
     - [1:0] hysteresis (default 3), [15:8] driver legs (default 0x7f)
   * - 0x04
     - SETTLE
     - rw
     - word clocks waited after each code change, default 8 (64 ns); a write under 8 sets 8
   * - 0x05
     - DWELL
     - rw
     - word clocks compared at each code, default 16; a write under 4 sets 4
   * - 0x06
     - TIMEOUT
     - rw
     - phase time-out in word clocks, default 4096; a phase runs for at least
       64 × (SETTLE + DWELL + 4) + WAKE word clocks whatever this holds
   * - 0x07
     - EYE
     - ro
     - [5:0] first and [13:8] last delay code of the common eye
   * - 0x08
     - VWIN
     - ro
     - [5:0] lowest and [13:8] highest passing VREF code
   * - 0x09, 0x0A
     - ERRCNT, WORDS
     - ro
     - PRBS7 word errors, and words / 256, since run began, saturating
   * - 0x0B
     - LATENCY
     - ro
     - [3:0] receive word offset in pairs of UI
   * - 0x0C
     - WAKE
     - rw
     - word clocks from ``en`` rising to the preamble, at bring-up and idle exit, default 8 (64 ns);
       a write under 7 sets 7 (56 ns)
   * - 0x0D
     - MINEYE
     - rw
     - [6:0] least width of the common eye in delay codes, default 18; a write under 2 sets 2
   * - 0x10
     - STEP
     - wo
     - [0] VREF up, [1] down, [2] delay up, [3] down, when not busy
   * - 0x11
     - FAILDQ
     - ro
     - [7:0] after a failed sweep, DQ that pass no run of MINEYE codes where at least five DQ pass
   * - 0x20 to 0x3F
     - pass maps
     - ro
     - 0x20 + 4 DQ + n holds delay codes 16n to 16n + 15 of that DQ

STATUS[11:8] reads 0 off, 1 bias, 2 wake, 3 strobe sweep, 4 eye, 5 and 6 VREF search, 7 frame,
8 run, 9 idle, 10 fail, 11 drain, 12 park, 13 resume and 14 preamble.

Modes
-----

**Bring-up.** A write of CTRL[0] enables the bias with the strobe pair parked and waits WAKE
word clocks. The strobe and PRBS7 then start, and the sequencer sweeps all 64 delay codes at
VREF code 32, waiting SETTLE and counting word errors over DWELL at each. The passing codes of
the eight DQ are ANDed and the delay is centred on the longest common run, which must span at
least MINEYE codes. The VREF search walks up and down to the first failing code on each side and
centres between them, a second strobe
sweep follows at the new VREF, and a framed word (0xF948) on every DQ sets the slip and the
receive offset. A code passes only when at least one word was compared and none failed. Every
phase has a time-out, TIMEOUT or the register table's floor if that is longer, so a long dwell
still trains and a loop that never passes still stops. A loop that finds no passing code, or a
sweep whose common eye is narrower than MINEYE, repeats until the time-out, then sets its error
bit and parks the slice (state fail).

SETTLE, DWELL, WAKE and MINEYE are taken when CTRL[0] starts training and held until it ends, so a
write during training acts at the next start (and at once on an idle exit). The SETTLE floor covers
VREF's slowest full-scale step with the byte's load, 45.7 ns at ``ss_cold`` (table below), with
18 ns to spare for the captures to reach the checkers. The model's VREF moves toward each new
code with one pole set by ``vref_settle_ns`` of the model parameters (the ``vref_dac`` settle
bench, schematic, 22.9 to 43.7 ns over the five corners), so a probe that compares too early
sees it. After a sweep that finds no common eye of
MINEYE codes, FAILDQ names the DQ to blame: a DQ is flagged when it passes no run of MINEYE codes
among the codes where at least five DQ pass. A dead DQ, and a DQ whose eye is skewed off the
others', are both flagged, while a common eye that is closed or narrow on every DQ flags all eight.
For example, with DQ 3 half a UI late and every eye narrowed by jitter to 13 to 16 codes, the
``skewed_dq`` case of ``python3 -m sigla.logic`` (model, tt) reads FAILDQ 0x08.

**Run.** The DQ carry PRBS7, checked by the logic's own checkers, or the user's words when
CTRL[1] is set. The codes can be stepped by STEP or loaded with CTRL[3] and CODES. A step of the
delay code switches one unit load of the delay line, so a step with the strobe running neither
loses nor splits a strobe pulse (``delay_steps`` bench, schematic, every corner).

**Idle.** Setting CTRL[2] in run takes the word in hand as the last one. The strobe runs on over its
two halves and a four-cycle postamble, the DQ drivers then park low, the strobe pair parks with p
low and n high, and ``en`` of ``strobe_rx`` and ``vref_dac`` is cleared. Every code is kept.
Clearing CTRL[2] sets ``en`` with the pair still parked, waits WAKE word clocks, then sends a
four-cycle preamble ahead of the next word. VREF's wake time in the model parameters is taken at
code 0 or 63 (37.9 ns at ``ss_cold``, schematic). Mid-scale codes, the trained code 31 among them,
wake more slowly because the selected gate is weakest near mid-rail. At ``ss_cold`` VREF is still
outside half an LSB of its code when the preamble starts at the default WAKE.
Postamble and preamble make one word together, so the memory core's framing holds. A request
during training is taken when training ends.

Results
-------

Every table and plot below comes from one ``.ci/run`` on a clean clone of commit 736956f on
2026-12-24, unless a paragraph names another run. The source column says what made each figure.
"Transistors (strobe_rx extracted)" is the one-DQ transistor lane, in which ``strobe_rx`` is its
extracted netlist (capacitance only) and every other block its schematic. "Model" is the
real-number model with the real logic, on parameters from the block simulations of the same run
at that corner. "The run itself" is the CPU time that the bench read from its own simulations.
Mismatch rows are run at tt only, over fixed seeds. The table was written by ``python3 -m
sigla.results build/signoff/sigla --rst`` from that run's folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Specification
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - PRBS7 bits compared at the framed position
     - transistors (strobe_rx extracted)
     - at least 127
     - 151
     - 151
     - 152
     - 151
     - 152
   * - PRBS7 errors
     - transistors (strobe_rx extracted)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - decisions framed one bit off
     - transistors (strobe_rx extracted)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - VREF code / delay code / slip, trained on the model
     - transistors (strobe_rx extracted)
     -
     - 31 / 46 / 1
     - 31 / 41 / 1
     - 31 / 20 / 0
     - 31 / 21 / 1
     - 31 / 44 / 0
   * - latency, word clock to capture (UI)
     - transistors (strobe_rx extracted)
     -
     - 10.58
     - 10.60
     - 9.58
     - 10.63
     - 9.55
   * - eye height at the slicer input (mV)
     - transistors (strobe_rx extracted)
     - at least 450 (slow)
     - 1181
     - 1090
     - 1117
     - 1249
     - 1246
   * - eye width at the slicer input (UI)
     - transistors (strobe_rx extracted)
     - at least 0.6 (slow)
     - 0.916
     - 0.874
     - 0.872
     - 0.974
     - 0.952
   * - energy (pJ/bit)
     - transistors (strobe_rx extracted)
     - at most 8 (tt)
     - 2.10
     - 1.82
     - 1.81
     - 2.37
     - 2.47
   * - strobe swing at the receive pads, differential p-p (mV)
     - transistors (strobe_rx extracted)
     -
     - 2365
     - 2165
     - 2264
     - 2503
     - 2468
   * - largest terminal voltage of the lane's slicers, flagged over 1.6 by the lane bench (V)
     - transistors (strobe_rx extracted)
     -
     - 1.291
     - 1.224
     - 1.244
     - 1.404
     - 1.404
   * - model eye height against the lane (% error)
     - transistors (strobe_rx extracted)
     - at most 20
     - 0.9
     - 1.3
     - 0.8
     - 0.7
     - 0.5
   * - model eye width against the lane (% error)
     - transistors (strobe_rx extracted)
     - at most 20
     - 1.7
     - 1.1
     - 1.6
     - 0.4
     - 1.9
   * - sampling margin, slicer clock to the nearest data crossing, lane / model (ps)
     - transistors (strobe_rx extracted)
     -
     - 205 / 202
     - 197 / 208
     - 191 / 199
     - 216 / 220
     - 204 / 203
   * - model sampling margin against the lane (% error)
     - transistors (strobe_rx extracted)
     - at most 20
     - 1.2
     - 5.2
     - 4.3
     - 2.1
     - 0.5
   * - strobe_buf edge at the far slicer clock, 20-80% (ps)
     - schematic
     -
     - 43.0
     - 54.6
     - 47.6
     - 35.7
     - 40.6
   * - VREF full-scale settling with the byte's load (ns)
     - schematic
     -
     - 32.1
     - 39.4
     - 45.1
     - 26.0
     - 24.9
   * - CPU of the lane bench / its transient (minutes)
     - the run itself
     -
     - 52.9 / 13.1
     - 52.6 / 12.3
     - 58.6 / 14.6
     - 53.6 / 15.9
     - 51.1 / 12.6
   * - CPU of the lane's transient a simulated bit (s)
     - the run itself
     -
     - 4.47
     - 4.20
     - 4.97
     - 5.41
     - 4.28
   * - divider reset: release points split, synchronised / direct (of 17)
     - schematic
     - 0 /
     - 0 / 3
     - 0 / 1
     - 0 / 2
     - 0 / 3
     - 0 / 1
   * - divider reset: release clear of the dividers' cycle boundary (ps)
     - schematic
     -
     - 476
     - 276
     - 270
     - 369
     - 385
   * - model: PRBS7 bits compared after training
     - model
     - at least 100000
     - 131072
     - 131072
     - 131072
     - 131072
     - 131072
   * - model: PRBS7 errors after training
     - model
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - model: training loops ended by a time-out
     - model
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - model: sampling margin after training (ps)
     - model
     - at least 75
     - 200
     - 208
     - 208
     - 192
     - 192
   * - model: VREF code / delay code / slip
     - model
     -
     - 31 / 46 / 1
     - 31 / 41 / 1
     - 31 / 20 / 0
     - 31 / 21 / 1
     - 31 / 44 / 0
   * - model: eye with the aggressor swing doubled (mV / UI)
     - model
     - 450 / 0.6 (stretch)
     - 1143 / 0.934
     - 1028 / 0.908
     - 1072 / 0.916
     - 1250 / 0.962
     - 1233 / 0.950
   * - model: idle exit to the first error-free word, worst of eight request phases (word clocks)
     - model
     - at most 64
     - 14
     - 14
     - 14
     - 14
     - 14
   * - model: idle exit's wait less the slower wake time (VREF's wake at code 0 or 63) (ns)
     - model
     - at least 10
     - 46.0
     - 34.4
     - 33.8
     - 48.7
     - 47.6
   * - model: codes changed across idle
     - model
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - model: user words compared around idle / lost
     - model
     -
     - 1029 / 0
     - 1029 / 0
     - 1029 / 0
     - 1029 / 0
     - 1029 / 0
   * - strobe_rx wake time from a parked pair (ns)
     - extracted
     -
     - 21.3
     - 21.4
     - 21.3
     - 21.2
     - 21.4
   * - VREF wake time with the byte's load (ns)
     - schematic
     -
     - 26.3
     - 38.1
     - 38.7
     - 23.5
     - 24.7
   * - strobe_rx hysteresis, lowest / top code (mV)
     - extracted
     - 9 to 11 / 27 to 33 (tt); top 20 to 40
     - 10.0 / 31.4
     - 9.2 / 32.3
     - 10.6 / 27.6
     - 9.6 / 30.1
     - 7.2 / 30.7
   * - strobe_rx delay (ps)
     - extracted
     -
     - 299
     - 397
     - 333
     - 242
     - 308
   * - VREF spread at the decisions, 16 slicers (mV)
     - schematic
     -
     - 5.1
     - 7.8
     - 7.1
     - 6.3
     - 5.6
   * - slicer least overdrive at VREF code 0 / mid-swing / code 63 (mV)
     - schematic
     -
     - 4.7 / 7.8 / 11.7
     - 1.6 / 0.8 / 21.1
     - 3.1 / 3.9 / 8.6
     - 7.0 / 10.9 / 17.2
     - 7.0 / 11.7 / 16.4
   * - slicer safe-operating warnings of the kit's models, slicer bench (project row slicer_soa)
     - schematic
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU of the blocks bench (minutes)
     - the run itself
     -
     - 20.7
     - 22.1
     - 23.7
     - 20.1
     - 19.7
   * - interposer line impedance at 1 GHz (ohm)
     - schematic
     -
     - 56 -41j
     - 66 -53j
     - 52 -36j
     - 48 -32j
     - 61 -47j
   * - driver return loss at 1 GHz against the line (dB)
     - schematic
     -
     - 9.6
     - 9.1
     - 11.0
     - 10.4
     - 8.0
   * - strobe delay stepped across each coarse boundary with the strobe running: phases over 1.5 / under 0.5 nominal (project rows)
     - schematic
     -
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - strobe delay stepped with the strobe running: narrowest phase at the buffer (ps)
     - schematic
     -
     - 463
     - 437
     - 446
     - 478
     - 484
   * - CPU of the delay_steps bench (minutes)
     - the run itself
     -
     - 9.9
     - 9.6
     - 9.6
     - 10.3
     - 10.1
   * - driver return loss at 1 GHz (dB)
     - schematic
     - at least 10
     - 28.1
     - 20.6
     - 23.3
     - 21.9
     - 24.0
   * - strobe_rx output edges while waking
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - VREF at code 0 (% of VDDQ)
     - schematic
     - at most 30
     - 29.43
     - 29.45
     - 29.43
     - 29.44
     - 29.46
   * - VREF at code 63 (% of VDDQ)
     - schematic
     - at least 70
     - 70.54
     - 70.53
     - 70.53
     - 70.56
     - 70.56
   * - VREF monotonic codes
     - schematic
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
   * - VREF worst DNL (LSB)
     - schematic
     - under 0.5
     - 0.0001
     - 0.0003
     - 0.0001
     - 0.0001
     - 0.0003
   * - strobe delay range (ps)
     - schematic
     - at least 500
     - 737
     - 1017
     - 950
     - 549
     - 633
   * - largest strobe delay step (ps)
     - schematic
     - at most 25 (slow)
     -
     - 17.4
     - 16.0
     -
     -
   * - smallest strobe delay step (ps)
     - schematic
     - above 0
     - 10.4
     - 14.9
     - 13.9
     - 7.7
     - 8.7
   * - largest terminal voltage of any slicer device, slicer bench (V)
     - schematic
     - at most 1.5
     - 1.354
     - 1.312
     - 1.314
     - 1.410
     - 1.432
   * - slicer output to its own clock's fall, 50 mV, codes 0, 31 and 63 (ps)
     - schematic
     - at least 100
     - 267.7
     - 180.8
     - 178.8
     - 331.4
     - 318.9
   * - slicer output to the capture edge less setup, 50 mV, codes 0, 31 and 63 (ps)
     - schematic
     - at least 100
     - 632.3
     - 483.0
     - 479.8
     - 727.2
     - 698.9
   * - strobe_rx offset over mismatch, lowest to highest (mV)
     - extracted
     - within +-10
     - -5.12 to 5.65 (sigma 3.13, 30 samples)
     -
     -
     -
     -
   * - strobe_rx top-code hysteresis over mismatch (mV)
     - extracted
     - 20 to 40
     - 24.75 to 35.94 (sigma 2.70, 30 samples)
     -
     -
     -
     -
   * - strobe_rx lowest-code hysteresis over mismatch (mV)
     - extracted
     - 5 to 15
     - 6.04 to 13.27 (sigma 2.10, 30 samples)
     -
     -
     -
     -
   * - VREF worst DNL over mismatch (LSB)
     - schematic
     - under 0.5
     - 0.0102 to 0.0186 (sigma 0.0027, 10 samples)
     -
     -
     -
     -
   * - slicer offset at VREF code 31 over mismatch, lowest to highest (mV)
     - schematic
     - within +-15
     - -5.31 to 14.05 (sigma 5.00, 30 samples)
     -
     -
     -
     -

In the same run the logic bench ran its cases with no failure and no finding of Verilator's
``-Wall`` lint, and the reset test in Icarus saw no unknown output through its bring-up.
``signoff run signoff/strobe_rx.toml`` gave SIGNOFF PASS (DRC, LVS, LEF, extraction, the top code
at the five corners and its layout fault caught). ``signoff run signoff/sigla.toml`` caught its
three faults and ended SIGNOFF OPEN. Every row of the specified slice was met, the project's rows
with it. The logic's setup slack at the slow corner failed (-0.2038 ns, ``flow_setup_slow``), and
the rows of the later work that are not built yet failed as not measured. All of them are in
``signoff/pending``.

The slicer's offset bench ramps the data input across VREF at
code 31 both ways over many 1 GHz decisions, with VREF behind the DAC's output resistance and
hold capacitor and ``q`` loaded by the capture flip-flop, and reads the trip points at the slicer's
pins. Over 30 fixed-seed mismatch samples of the slicer's schematic the offset spans -5.31 to
14.05 mV at tt in this run (sigma 5.00 mV) against +-15 mV, which is where signoff judges the row.
The same samples have not been run at the other four corners with the present slicer
(``slicer_offset_corners``). With nominal devices (``signoff sim signoff/sigla.toml slicer_offset
--samples 0`` at each corner, 2026-12-23) the offset is 3.76, 1.08, 2.62, 6.00 and 4.98 mV at tt,
``ss_hot``, ``ss_cold``, ``ff_cold`` and ``ff_hot``.

The byte's divider reset was swept over 17 release instants across one 1 GHz period at every
corner (schematic, ``reset_sync`` with a near and a far DQ). With the synchroniser no release put
the two DQ's first 250 MHz edges in different cycles, and the release landed 270 to 476 ps clear of
the dividers' cycle boundary. Released directly, one to three of the 17 instants split the two DQ
by a cycle. The idle run exited at eight request phases at every corner, kept every code, lost
none of its 1029 compared user words, and waited 33.8 to 48.7 ns longer than the slower of the
two wake times in the model parameters (VREF's taken at code 0 or 63).

The sampling margin is the time from each slicer's clock edge at its pin to the nearest crossing
of VREF by the data at its input, the smallest over the compared decisions and the worse of the
two phases. The model takes it on the lane's own bits through its own strobe path, so the
comparison covers ``strobe_rx``'s delay, the delay line and the buffer. The two agree within 0.5 to
5.2% over the five corners. ``strobe_rx``'s delay here is measured through the strobe drivers,
pads and interposer, because the edge that the line delivers makes it about 60 ps longer than
60 ps edges straight into the receiver (299 against 243 ps at tt).

Bit counts and what they prove
..............................

The transistor lane compares 151 to 152 bits a corner at the bit position that word framing
defines, and the model compares 131,072 bits a corner after training (16,384 a DQ). ngspice's
devices are silent in transient and the model adds no noise or jitter of its own, so these counts
show that the eye is open and the logic frames every word. They prove no error rate. The bathtub
below puts Gaussian noise and jitter on the model's eye at tt, both from ``.noise`` runs of the
schematics at that corner (``make plots`` on 736956f, 2026-12-24): the slicer's input-referred
noise of 0.73 mV rms and the strobe path's jitter of 1.23 ps rms. With them the eye is 461 ps
(0.92 UI) wide at 1e-12, on the
model's parameters of the ``blocks`` bench at tt of the run under Results (``strobe_rx``
extracted, the other blocks schematic; ``make plots``). That is an estimate from the model that
rests on those two figures, not a measurement. With the eye budget's allowances in their place
(2.8 mV and 2.8 ps rms, one allowance each at 1e-12) the eye was 442 ps (0.88 UI) wide on the
parameters of an earlier run (``signoff sim signoff/sigla.toml blocks --corner tt`` at commit
5d053a3), which was not repeated.

Noise and jitter
................

The slicer's noise is referred to its input and averaged over the integration window, the time
for which the input pair's charge builds up on the mid nodes before the latch takes over. The
strobe path's jitter is the root-sum-square of each stage's output noise over its slower edge,
from ``strobe_rx`` to the slicer clocks, with the transmit ``clk_buf`` added. The delay line's 44
stages make almost all of it. Each of those stages is held at its trip level, where its noise
builds up over more time than an edge takes, so the jitter is on the high side. The figures come
from ``python3 -m sigla.noise --corner C`` (``make noise``) on the schematics at commit
5d053a3 (2026-12-22), before the slicer's redesign and the delay line's module-local fine code.
At tt the present schematics give 0.73 mV rms of slicer noise over a 31 ps window and 1.23 ps
rms of strobe jitter (1.22 ps from ``strobe_delay``); the other corners have not been run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slicer noise (mV rms)
     - Window (ps)
     - Strobe jitter (ps rms)
     - ``strobe_delay`` (ps rms)
     - ``strobe_rx`` (ps rms)
   * - tt
     - 0.55
     - 37
     - 1.23
     - 1.23
     - 0.069
   * - ss_hot
     - 0.63
     - 48
     - 2.04
     - 2.03
     - 0.108
   * - ss_cold
     - 0.41
     - 64
     - 1.47
     - 1.47
     - 0.076
   * - ff_cold
     - 0.48
     - 28
     - 0.78
     - 0.77
     - 0.046
   * - ff_hot
     - 0.82
     - 18
     - 1.19
     - 1.19
     - 0.072

Left out are the transmit side's muxes and drivers, the VREF DAC's noise and supply noise.

Trained codes
.............

The codes come from the real logic training on the model at each corner, and the lane runs on
them. The trained VREF code sits at 31 at every corner, because the VREF search passes up to both
ends of the range and centres between them. The delay code and the slip follow the strobe path's
delay at each corner.

Energy
......

Energy per bit is the charge drawn from the DQ's transmit and receive supplies, plus one eighth of
the strobe path (both strobe drivers, ``strobe_rx``, ``strobe_delay``, ``strobe_buf``) and of
``vref_dac``, times VDD, over 128 bits of the transistor lane. The transmit supply feeds
``clk_buf``, both dividers, the serialiser and the driver with its pad, and the receive supply
feeds the DQ's two slicers. The logic, the kit flip-flops of the bench and of the memory core, the
other seven DQ and the aggressors are on supplies of their own and are not counted. At tt it is
2.10 pJ/bit against the specification's 8.

Logic implementation
....................

The logic goes through the kit's stock OpenROAD flow (``flow/``, ``python3 -m sigla.flow``) with
``clk_ser`` at 4 ns, timing repair at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty
corners, and a 5% derate early and late on cells and nets. The word clock is an enable, so every
path is timed at 4 ns. One exception is made: the read from ``paddr`` to ``prdata`` is a two-cycle
path, because APB holds the address from the setup phase through the access phase. The bench reads
each figure from the flow's own reports, and the derate from what OpenSTA reports back.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Specification
   * - detailed-route violations
     - 0
     - 0
   * - worst setup / hold slack, slow corner (ns)
     - -0.204 / 0.163
     - at least 0
   * - worst setup / hold slack, fast corner (ns)
     - 0.973 / 0.093
     - at least 0
   * - derate applied (%)
     - 5.0
     - at least 5
   * - cells (flip-flops)
     - 11907 (1787)
     -
   * - cell area / core area (um2)
     - 215741 / 391584
     -
   * - flow run time (minutes, 4 threads)
     - 21.7
     -

The slow corner's setup slack is a miss (``flow_setup_slow`` in ``signoff/pending``).

Stretch rows
............

The stretch rows are printed and gate nothing. With the aggressors' swing doubled, the model's eye
is at least 1028 mV and 0.908 UI over the five corners of this run (rows ``aggressor_2x_height``
and ``aggressor_2x_width``, 450 mV and 0.6 UI). The 2.4 Gb/s lane is not part of CI and runs as
``make lane24``, so its figures come from other runs on the circuits of the time: the CI run of
4ef51fb (``strobe_rx`` extracted) compared 151 bits at the framed position with 0 errors and 0
framing errors, with an eye of 1166 mV and 0.905 UI and 1.90 pJ/bit, and ``make lane24`` on
d8d2e04 (every block its schematic) compared 151 bits with 0 errors. It has not been run since the
receiver's delay was measured through the line.

Continuous integration
......................

``.ci/run`` builds the layout of ``strobe_rx``, runs ``signoff run`` whole on
``signoff/strobe_rx.toml`` and ``signoff/sigla.toml`` with the tests of the measurement code
beside it, and prints the open items, its own wall time, its core count and the CPU-minutes of
everything it waited for. This run took 4431 s and 555 CPU-minutes on 8 cores, of which the
specification's rows took 3969 s and the faults 440 s. That is over the specification's 30 minutes
(``ci_wall_time`` in ``signoff/pending``). The run of d43dfdd, before the slicer's redesign and the
``delay_steps`` bench, took 2279 s and 292 CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - CPU (this run)
     - tt
     - ``ss_hot``
     - ``ss_cold``
     - ``ff_cold``
     - ``ff_hot``
   * - ``lane`` bench (CPU-minutes)
     - 52.9
     - 52.6
     - 58.6
     - 53.6
     - 51.1
   * - its transient on KLU (CPU-minutes)
     - 13.1
     - 12.3
     - 14.6
     - 15.9
     - 12.6
   * - the transient a simulated bit (CPU-seconds)
     - 4.47
     - 4.20
     - 4.97
     - 5.41
     - 4.28
   * - ``blocks`` bench (CPU-minutes)
     - 20.7
     - 22.1
     - 23.7
     - 20.1
     - 19.7
   * - ``delay_steps`` bench (CPU-minutes)
     - 9.9
     - 9.6
     - 9.6
     - 10.3
     - 10.1

The flow took 21.7 minutes on 4 threads. The driver fault reruns ``blocks`` at tt alone, and the
three faults took 440 s. CPU-minutes read on a machine with every core busy are higher than the
same runs alone: the ``delay_steps`` bench took 8.8 to 10.2 CPU-minutes a corner run on its own
(``signoff sim signoff/sigla.toml delay_steps`` at each corner, 2026-12-24), and the lane at
``ss_hot`` 44.8, its transient 11.6 (``signoff sim signoff/sigla.toml lane --corner ss_hot``,
2026-12-24). On a 2-core machine the same 555 CPU-minutes would take at least 4.6 hours, over
CI's two. Each bench of a corner runs its blocks again, because benches share no results. The
design notes keep the history of CI's time.

Misses and open items
.....................

Every binding row of the specification was met in this run. Everything still open is a row of
``signoff/pending``, which CI prints after every run:

- ``flow_setup_slow``: the logic misses setup at the slow corner by 0.204 ns since the SETTLE
  floor, the held registers, MINEYE and FAILDQ went in. The failing path has not been read yet.

- ``slicer_offset_corners``: the redesigned slicer's offset over 30 mismatch samples spans
  -5.31 to 14.05 mV at tt (sigma 5.0 mV), and the other four corners have not been run with it.
- ``review_slicer_model_offset``: the model adds no slicer offset, while the slicer's nominal
  offset at ``ss_hot`` (1.08 mV) exceeds the least overdrive there (0.78 mV).
- ``review_lane_soa_count``: the kit's models warn on Newton trial solutions as well as on
  accepted points, so the lane's count of safe-operating warnings is printed but not held to
  zero. The lane's slicers are held to 1.6 V from their accepted points.
- ``flow_drc_lvs``: the routed logic's GDS has had no DRC or LVS, because the stock flow's own
  LVS target fails as installed.
- ``strobe_rx_lef_foreign``: the receiver's LEF abstract gives a FOREIGN offset of 0 0 with a
  non-zero ORIGIN, which signoff's check accepts but no flow has placed yet.
- ``strobe_hysteresis_code0_corners``: the lowest hysteresis code reads 7.2 mV at ``ff_hot``
  (extracted) and 3.6 to 10.1 mV over 30 mismatch samples there, and 6.8 mV at the crossed
  corner ``ss_bcs_hot``, against 10 mV at tt.
- ``strobe_rx_first_edge_line``: fed through the interposer, ``strobe_rx`` misses the first
  strobe edge after parking at ``ss_hot`` and at the crossed corners ``sf_hot_low`` and
  ``ss_bcs_hot``. The four-cycle preamble absorbs it.
- ``strobe_rx_startup_leak``: the receiver's start-up leak conducts whenever it is enabled and
  adds 18 uA to its reference.
- ``slicer_layout``: the slicer is not drawn, so every run simulates its schematic.
- ``ci_wall_time``: CI took 4431 s against the specification's 30 minutes, and its 555
  CPU-minutes would take a 2-core machine over two hours (above).
- ``sigla:spec:strobe_supply_sensitivity`` and ``sigla:spec:supply_margin``: the sampling point
  under supply noise is not built.
- ``read_path`` and its nine rows: the read path of the specification's later work is built only
  in parts (the read FIFO, gate training and read framing as RTL blocks with their own testbench,
  ``strobe_gate`` and the driver's ``oe`` as transistors), not yet in the sequencer, the model or
  the lanes.
- ``release_run``: ``signoff run signoff/sigla.toml --release`` has not been run, because the
  items above are open.

Release
.......

``signoff run signoff/sigla.toml --release`` has not been run. It asks that nothing be open, and
the items above are.

Plots
-----

The four plots below were drawn by ``make plots RUN=DIR`` from the folders of the run named under
Results (``DIR`` is that run's ``build/signoff/sigla/spec``), after the run.

.. figure:: channel_loss.png

   Interposer loss, the project's channel model at tt (``python3 -m sigla.blocks.channel --plot
   doc/channel_loss.png --corner tt``).

.. figure:: eye_tt.png

   Eye at the slicer input, transistor lane at tt of the run under Results (data path schematic,
   ``strobe_rx`` extracted), from its folder ``lane/tt/lane/run`` (``python3 -m sigla.plots eye``).

.. figure:: bathtub_tt.png

   Bathtub estimate from the model at tt on the parameters of the same run's ``blocks`` bench at
   tt (``blocks/tt/model/model_params.txt``), with the slicer noise and strobe jitter of the
   ``.noise`` runs at tt (schematic, ``python3 -m sigla.noise --corner tt``) given in the title
   (``python3 -m sigla.plots bathtub``).

.. figure:: training_tt.png

   Bring-up on the model at tt on the same parameters: codes against word clocks, and the pass
   map of the first sweep (``python3 -m sigla.plots training``). The plot counts word clocks
   from reset and reaches run after 5598; the results count from the write that starts
   bring-up (5593).

.. figure:: strobe_rx_layout.png

   Layout of ``strobe_rx`` (``make layout-png``), 136.4 by 102.5 um.

``make layout`` also writes the block's LEF abstract (``build/lef/strobe_rx.lef``): its size, each
port's pin on its own metal and the rest of the metal as obstruction. signoff's lef, drc and lvs
checks passed on it (``signoff run signoff/strobe_rx.toml --only drc,lvs,lef``, 2026-12-22).
