# Sigla

Sigla is the write data slice of an HBM-style stacked-memory port on a silicon interposer: eight DQ
and one forwarded differential strobe at 2 Gb/s per pin, built in IHP SG13G2 with sg13_lv devices
(1.2 V ±5%, −40 to 125 °C). The transmitter serialises a 16-bit word at 125 MHz through an RTL
16:8 stage and CMOS 2:1 stages into a source-series-terminated driver. The line is 4 mm of
interposer with no far-end termination. The receiver clocks two StrongARM slicers, one per strobe
edge, from a clockless hysteresis comparator (`strobe_rx`), a 6-bit delay line and a strobe
buffer that spans the byte, against a 64-code resistor-string VREF. The logic brings the slice
up, trains the strobe delay and VREF for the byte, and frames every word with a one-bit transmit
slip.

The transistor lane simulates one DQ and the strobe, loaded as the byte loads them. Every block of
its data path is a hand-written SPICE subcircuit on the kit's devices, and it runs on the codes
that the real logic found on the real-number model at the same corner. The strobe receiver
(`strobe_rx`) is drawn, and every run simulates its extracted netlist; the other blocks are
schematics. The logic goes through the kit's stock OpenROAD flow in every CI run. The datasheet
(`doc/datasheet.rst`) gives the ports, registers, modes and results of the slice.

## Block diagram

```
                  bench clk1g / clk1g_b (50 ohm, 40 ps edges)
                                 |
                              clk_buf ---------------------------+  1 GHz
                                 |                               |
                   clk_div2 <----+                               |
                      | 500 MHz                                  |
    clk_div2 <--------+                                          |
       | 250 MHz clk_ser (the logic's clock)                     |
       v                  v                 v                    v
 logic 16:8 + slip -> ser_mux2 x4 (8:4) -> ser_mux2 x2 (4:2) -> ser_mux2_hr (2:1) -> tx_driver -> pad_esd ==+
 (8 x 250 Mb/s)                                                                                            |
                                                                                            DQ line, 4 mm,
 strobe_run -> flip-flop on 1 GHz -> ser_mux2_hr x2 -> tx_driver x2 -> pad_esd x2 ==+       two aggressors
                                                                                    |                      |
                                          strobe pair, 4 mm, one aggressor          |                      |
                                                                                    v                      v
     strobe_buf <-- strobe_delay <---- strobe_rx <------------------------------ pad_esd x2             pad_esd
   dqs_d |  | dqs_d_b     (code)        (hyst)                                                             |
         |  +--- route 400 um ---> 7 other DQ: slicer pair and capture flip-flops (m=7)                    |
         v  v                                                                                              |
 vref_dac --> slicer x2 <------------------------------------------------------------------------------+
  (code)  |    |  |
          |    v  v
          |  kit flip-flops, each on its slicer's strobe phase one period later (the memory core's first stage) -> logic checker
          +--> 14 other slicers of the byte
```

## Results

The figures that the specification limits, from one `.ci/run` on a clean clone of commit 736956f
on 2026-12-24. The source column says what made each figure: the transistor lane runs the
extracted netlist of `strobe_rx` (capacitance only) with every other block as its schematic, and
the rows marked "model" come from the real-number model with the real logic, on parameters from
the same run's block simulations at that corner. Mismatch rows run at tt over fixed seeds. A
short transistor run proves no low error rate, ngspice's devices are silent in transient, and the
model assumes no noise or jitter, so no error rate is claimed from these counts. The table was
written by `python3 -m sigla.results build/signoff/sigla --short` from that run, and the
datasheet (`doc/datasheet.rst`) gives the whole table, the figures without a limit and the CPU
time of each bench.

| Figure | Source | Specification | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| PRBS7 bits compared at the framed position | transistors (strobe_rx extracted) | at least 127 | 151 | 151 | 152 | 151 | 152 |
| PRBS7 errors | transistors (strobe_rx extracted) | 0 | 0 | 0 | 0 | 0 | 0 |
| decisions framed one bit off | transistors (strobe_rx extracted) | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input (mV) | transistors (strobe_rx extracted) | at least 450 (slow) | 1181 | 1090 | 1117 | 1249 | 1246 |
| eye width at the slicer input (UI) | transistors (strobe_rx extracted) | at least 0.6 (slow) | 0.916 | 0.874 | 0.872 | 0.974 | 0.952 |
| energy (pJ/bit) | transistors (strobe_rx extracted) | at most 8 (tt) | 2.10 | 1.82 | 1.81 | 2.37 | 2.47 |
| model eye height against the lane (% error) | transistors (strobe_rx extracted) | at most 20 | 0.9 | 1.3 | 0.8 | 0.7 | 0.5 |
| model eye width against the lane (% error) | transistors (strobe_rx extracted) | at most 20 | 1.7 | 1.1 | 1.6 | 0.4 | 1.9 |
| model sampling margin against the lane (% error) | transistors (strobe_rx extracted) | at most 20 | 1.2 | 5.2 | 4.3 | 2.1 | 0.5 |
| divider reset: release points split, synchronised / direct (of 17) | schematic | 0 /  | 0 / 3 | 0 / 1 | 0 / 2 | 0 / 3 | 0 / 1 |
| model: PRBS7 bits compared after training | model | at least 100000 | 131072 | 131072 | 131072 | 131072 | 131072 |
| model: PRBS7 errors after training | model | 0 | 0 | 0 | 0 | 0 | 0 |
| model: training loops ended by a time-out | model | 0 | 0 | 0 | 0 | 0 | 0 |
| model: sampling margin after training (ps) | model | at least 75 | 200 | 208 | 208 | 192 | 192 |
| model: eye with the aggressor swing doubled (mV / UI) | model | 450 / 0.6 (stretch) | 1143 / 0.934 | 1028 / 0.908 | 1072 / 0.916 | 1250 / 0.962 | 1233 / 0.950 |
| model: idle exit to the first error-free word, worst of eight request phases (word clocks) | model | at most 64 | 14 | 14 | 14 | 14 | 14 |
| model: idle exit's wait less the slower wake time (VREF's wake at code 0 or 63) (ns) | model | at least 10 | 46.0 | 34.4 | 33.8 | 48.7 | 47.6 |
| model: codes changed across idle | model | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_rx hysteresis, lowest / top code (mV) | extracted | 9 to 11 / 27 to 33 (tt); top 20 to 40 | 10.0 / 31.4 | 9.2 / 32.3 | 10.6 / 27.6 | 9.6 / 30.1 | 7.2 / 30.7 |
| driver return loss at 1 GHz (dB) | schematic | at least 10 | 28.1 | 20.6 | 23.3 | 21.9 | 24.0 |
| strobe_rx output edges while waking | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| VREF at code 0 (% of VDDQ) | schematic | at most 30 | 29.43 | 29.45 | 29.43 | 29.44 | 29.46 |
| VREF at code 63 (% of VDDQ) | schematic | at least 70 | 70.54 | 70.53 | 70.53 | 70.56 | 70.56 |
| VREF monotonic codes | schematic | 64 | 64 | 64 | 64 | 64 | 64 |
| VREF worst DNL (LSB) | schematic | under 0.5 | 0.0001 | 0.0003 | 0.0001 | 0.0001 | 0.0003 |
| strobe delay range (ps) | schematic | at least 500 | 737 | 1017 | 950 | 549 | 633 |
| largest strobe delay step (ps) | schematic | at most 25 (slow) |  | 17.4 | 16.0 |  |  |
| smallest strobe delay step (ps) | schematic | above 0 | 10.4 | 14.9 | 13.9 | 7.7 | 8.7 |
| largest terminal voltage of any slicer device, slicer bench (V) | schematic | at most 1.5 | 1.354 | 1.312 | 1.314 | 1.410 | 1.432 |
| slicer output to its own clock's fall, 50 mV, codes 0, 31 and 63 (ps) | schematic | at least 100 | 267.7 | 180.8 | 178.8 | 331.4 | 318.9 |
| slicer output to the capture edge less setup, 50 mV, codes 0, 31 and 63 (ps) | schematic | at least 100 | 632.3 | 483.0 | 479.8 | 727.2 | 698.9 |
| strobe_rx offset over mismatch, lowest to highest (mV) | extracted | within +-10 | -5.12 to 5.65 (sigma 3.13, 30 samples) |  |  |  |  |
| strobe_rx top-code hysteresis over mismatch (mV) | extracted | 20 to 40 | 24.75 to 35.94 (sigma 2.70, 30 samples) |  |  |  |  |
| strobe_rx lowest-code hysteresis over mismatch (mV) | extracted | 5 to 15 | 6.04 to 13.27 (sigma 2.10, 30 samples) |  |  |  |  |
| VREF worst DNL over mismatch (LSB) | schematic | under 0.5 | 0.0102 to 0.0186 (sigma 0.0027, 10 samples) |  |  |  |  |
| slicer offset at VREF code 31 over mismatch, lowest to highest (mV) | schematic | within +-15 | -5.31 to 14.05 (sigma 5.00, 30 samples) |  |  |  |  |

In the same run `signoff/sigla.toml` ended SIGNOFF OPEN and caught its three faults. Every row
of the specified slice was met, the project's own rows with it (among them `slicer_soa` and the
two `delay_steps` rows). The logic's setup slack at the slow corner failed (-0.2038 ns,
`flow_setup_slow`), and the rows of the later work that are not built yet (the read path and the
sampling point under supply noise) fail as not measured. All of them are in `signoff/pending`,
which CI prints after every run. `signoff/strobe_rx.toml` ended SIGNOFF PASS, and `.ci/run` took
4431 s and 555 CPU-minutes on 8 cores, over the specification's 30 minutes.

## Running it

The sign-off tool `signoff` must be on the PATH, with ngspice 45, KLayout, Verilator 5, Icarus
Verilog 13, OpenROAD and Yosys, the stock OpenROAD flow under `FLOW_HOME`, the IHP SG13G2 kit under
`PDK_ROOT`, and Python 3.11 with pip as `python3`. Every make target that runs Python first
installs the packages of `requirements.txt` (NumPy, Matplotlib, pytest and KLayout's `klayout.db`
module) once. The project needs `signoff` but does not contain it. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items in `signoff/pending`.

Run the transistor lane at the typical corner:

    make lane

On a fresh clone this first draws the receiver (`make layout`, a few seconds in KLayout), because
every run simulates its extraction. It then runs `signoff sim signoff/sigla.toml lane --corner tt`,
which measures the blocks, trains the logic on the model and runs the lane. `CORNER=ss_hot` picks
another corner. Run the tests as CI does:

    make test

CI then runs `signoff run` whole on `signoff/strobe_rx.toml` and `signoff/sigla.toml` and prints
the open items, and `bash .ci/run` does all of it.

Check the receiver on its own (DRC, LVS, extraction and its top-code hysteresis at the five
corners):

    make layout
    signoff run signoff/strobe_rx.toml

`make layout` writes `build/gds/strobe_rx.gds` with the kit's PCells, and draws again only when
`layout/strobe_rx.py` or `spice/strobe_rx.sp` is newer than the file.

Run the transistor lane at 2.4 Gb/s at tt on codes that the model trained at that rate (a stretch
row, outside CI because it would put CI over its two hours):

    make lane24

`make blocks CORNER=ss_hot` prints every block's figures and the model's at one corner, `make
logic` runs the logic's benches, and `make flow` takes the logic through the kit's stock OpenROAD
flow (ORFS under `FLOW_HOME`, about 15 minutes on 4 threads) into `build/flow`. Outside signoff the same benches run with `python3 -m sigla.bench
blocks --corner tt --only strobe_rx`, which writes its run folders under `build/sim/`. `make
crossed` runs each block's own bench at crossed corners (outside CI, recorded in
`doc/crossed_corners.rst`), and `python3 -m model.budget FILE` sums the eye budget from a file of
block figures.
`make noise` runs the slicer's and the strobe path's `.noise` decks at every corner (about three
CPU-minutes a corner, one ngspice at a time) and writes `build/noise/CORNER/noise.txt`. `make
plots` draws the datasheet's plots from the folders of the last `signoff run
signoff/sigla.toml` (`RUN=` names another run's `build/signoff/sigla/spec`), with the noise at tt
run again for the bathtub.

## How the lane is run

The `lane` bench (`sigla/bench.py`, deck `benches/lane.sp`) first measures the blocks that the model
needs, then builds the model's parameters at the same corner, trains the real logic on the model in
Verilator, and takes the VREF code, delay code and slip that training found. Beside it, in the same
bench, run the blocks that are measured only for their flags: the divider reset's sweeps, VREF's
byte steps, `strobe_buf`, the read strobe gate, the serialiser, `pad_esd`, the clock buffer, divider
and muxes. The `blocks` bench keeps the blocks that print a row's figure or feed the model, so a
fault on a model row reruns only those. Every ngspice run of a bench takes one of its slots (two for
a lane, up to three for `blocks` while a core is idle), and each bench prints its own CPU time. The
flag-only runs go at nice 10, below the `blocks` bench (nice 5) and the lane's own runs. The lane
then runs one DQ and the strobe for 22 words of PRBS7 from its operating point with everything in
reset, so VREF and every code start settled. The bench's `rstb` clears the dividers, the word
flip-flops and the capture flip-flops and keeps the strobe pair parked, and the slicer outputs start
low, as the parked DQ and the cleared flip-flops leave them. The transient runs on KLU.

The lane loads its strobe and VREF as the byte does. Each strobe phase drives its own slicer and
capture flip-flop near `strobe_buf`, then 400 um of route (70 ohm and 80 fF), then the other seven
DQ as one `m=7` slicer and flip-flop at the far end. Their data comes from a bench source that
carries the victim's pattern with the far-end edge. `m` does not scale the kit's MIM inside a
subcircuit, so those slicers also take `copies=7`.

Errors are counted at the bit position that word framing defines. Each slicer decision is mapped
to the serial position it samples, from its clock edge and the centre of the eye. The memory core
files the even slicer's captures (rising `dqs_d`) as the even bits of each word, so a decision
whose bit has the other parity is counted at the wrong bit. A lane one UI late, or with its strobe
phases swapped, gives errors. The latency printed runs from the word-clock edge that launches a
word to the capture of its first bit.

The eye is taken at the slicer input from the bits sent. Height is the inner opening at the best
phase, and width the run of phases at which ones stay above VREF + 25 mV and zeros below VREF −
25 mV. Energy per bit is the charge of the DQ transmit and receive supplies plus one eighth of the
strobe, `strobe_rx`, `strobe_delay`, `strobe_buf` and `vref_dac` supplies, times VDD, over 128
bits. The bench flip-flops, the other seven DQ and the aggressors have a supply of their own that
is not counted. The model's eye is then taken on the lane's own bits and aggressor patterns, and
its error against the transistors is printed.

The receive timing is compared the same way. For every compared decision the lane takes the time
from the slicer's clock edge at its pin to the nearest crossing of VREF by the data at its input,
before or after the edge, and prints the smallest over the decisions, worst of the two phases
(`sampling_margin_ps`). The model computes its slicer clock instants from the same strobe bits
through its channel steps, `strobe_rx` thresholds and delay, and the delay tables at the trained
code, and takes the same margin on its own waveform. `model_margin_error_pct` is their
difference against the lane's, so `strobe_rx`'s delay, the delay line and the buffer are
checked against the transistors as well as the eye.

The kit's safe-operating check is on in the lane and slicer decks. The models print a warning at
every evaluation, Newton trial solutions included, so the lane prints its count, and a flag holds
the largest terminal voltage of its own slicers' devices, read from the accepted points. The
slicer bench reads the same figure from every device of `spice/slicer.sp` over each of its runs,
and prints the worst device, pair and run.

A short run proves no low error rate, and ngspice's devices are silent in transient. The bit
counts are those simulated, and no error rate is claimed from them.

The `delay_steps` bench (`signoff sim signoff/sigla.toml delay_steps --corner C`) steps the delay
code once across each coarse boundary, 7/8 to 55/56, with the strobe running through
`strobe_delay` and `strobe_buf` into the byte's strobe load. Each boundary is stepped five times
up and five times down, at ten phases 0.1 period apart, and the bench counts the phases at the
buffer's output that are longer than 1.5 nominal phases (a lost pulse) or shorter than half of one.
Both counts are rows of `signoff/sigla.toml` and must be zero.

Both benches also hold the flags of a broken block or lane (for example the falling delay table,
the strobe buffer's far-pin edge, the slicer's decision errors, VREF's spread and settling with
the byte's load, and the lane's decisions framed one bit off). They are listed with their bounds in
`sigla/bench.py`, and a flag out of bounds or missing makes the bench exit non-zero, so every row
of that corner fails. A bound on a row's own figure is a goal of `signoff/sigla.toml` instead
(the slicer's stress at 1.58 V), so that signoff judges it at every corner.

## Logic

The logic (`rtl/`, SystemVerilog) runs on the 250 MHz `clk_ser`, with the 125 MHz word clock as a
clock enable. It holds the register block, the bring-up sequencer, the 16:8 stage with its slip, a
PRBS7 generator and a self-synchronising checker for each DQ, and the two training loops on
saturating 6-bit up/down counters.

Bring-up enables the bias with the strobe pair parked, waits `wake_words`, starts the strobe and
PRBS7, then sweeps all 64 delay codes at VREF code 32. At each code it waits `settle_words` and
counts word errors over `dwell_words` (at least 4 words, and a probe that compared no word
fails). The passing codes of the eight DQ are ANDed into the common
eye, and the delay is centred on its longest run, even when code 0 or 63 cuts it. The VREF search
then walks up and down to the first failing code on each side and centres between them, and a
second strobe pass follows. Last, every DQ sends a framed word (0xF948). An odd bit offset at the
receiver flips the slip, and the word is accepted only at an even offset on every DQ. Every wait
has a time-out, at least 64 x (settle + dwell + 4) + wake words a phase, and a loop that finds no
passing code sets its error bit and parks the slice. The
checker fails a word whose last seven bits are all zero, so a DQ stuck low never passes.

Idle parks the slice with every code kept, and its exit waits `wake_words` (default 8, at least
7 words, 56 ns) before the strobe restarts. At `ss_cold` VREF at mid-scale codes may still be
settling then, as the datasheet's Idle mode says. The register map and the modes, idle included,
are in the datasheet (`doc/datasheet.rst`).

The `logic` bench (`python3 -m sigla.logic`) closes both loops around the model in Verilator:
bring-up and 2,048 words of PRBS7 with each corner's model parameters (`model/params/`), a
calibration that cannot succeed, one DQ stuck low, an eye cut by the end of the delay range, an eye
one UI off the framing, both counters saturating at 0 and 63, and three idle cases: entry with user
words in flight and exit after a stay, exit at once after the request, and a request during
training. Five more cases cover loops that must fail or must not: a dwell of 0 on a closed eye
(must fail), a long dwell on a closed eye (must time out), a long dwell on a healthy eye (must
train), a settle and wake of 1 word with an idle round trip at `ss_cold` (no word lost, the wake
register at its floor), and a narrowed eye in which the VREF search must find both edges. Every
case checks the exit wait against the slower wake time of its parameters. The bench fails on any
finding of Verilator's `-Wall` lint. A reset test in Icarus checks every output after every edge
of `clk_ser` from reset on, through a bring-up on the stand-in model, user words, an idle round
trip, a second reset among user words and a start on forced codes, and fails on any unknown
output or on a bring-up that falls short.

The logic bench runs on the committed parameter files `model/params/`, written by `make params`
from the `blocks` bench under `signoff sim` at each corner, so from the extracted `strobe_rx`
with the receiver's delay measured from a 50 ohm source. Each file's header names the command,
the commit it was simulated on, the extracted and schematic cells, and the date. The five corners
run one after the other and took 29 minutes with two ngspice runs at once, about 53
CPU-minutes (`SIGLA_JOBS=2 make params` on commit 7787073, 2026-12-22).

## Model

The model (`model/`, SystemVerilog real numbers) is a sampled-data model around the real logic.
Serial bit n of DQ d leaves at n UI plus a skew of 4 ps a DQ across the byte (−14 to +14 ps). The
slicer input is the superposition of the driver-to-slicer step responses over the bit's
transitions, plus the crosstalk step responses of two PRBS15 aggressors switching on the victim's
bit boundaries. The strobe pair goes through the same channel into `strobe_rx` (thresholds at ±
half the hysteresis, its delay), the delay table and the buffer. The even slicer decides at the
rising `dqs_d` edge and the odd one at the falling, against the VREF table less the byte's droop,
with a least overdrive inside which the decision is random with a fixed seed. The step responses
come from ngspice at the corner and the tables from the block runs that the same bench has just
made. The model itself has no noise and no jitter. The bathtub adds the slicer's noise and the
strobe path's jitter from `.noise` runs at its corner, so any error rate quoted from it is an
estimate that rests on those two figures.

`strobe_rx` and VREF are invalid from `en` low until their measured wake times after `en` rises:
the receiver's output stays low and drops the pair's edges, and a decision against an unwoken
VREF is random, so an exit wait shorter than the wake loses words. The idle run exits at eight
request phases and prints the worst exit time and the wait from `en` to the first pair edge less
the slower wake time (`idle_wake_margin_ns`).

`model/budget.py` sums the eye budget of the plan (reflection, crosstalk, offset, kickback,
jitter) from the block figures, with the plan's values where no block measures a term, and says
which terms are which.

## Circuits

Each block is one subcircuit in `spice/`, drawn on sg13_lv devices and the kit's rppd and MIM.
Transistors carry no junction areas of their own, so the kit's pre-layout model computes them from
width and finger count. Wire loads are estimated as `cw_` capacitors on the internal nets. No ideal
source, switch, delay or amplifier sits inside or between the blocks of the lane. The bench
supplies the 1 GHz clock phases from 50 ohm sources with 40 ps edges, the word bits through kit
flip-flops on `clk250`, and the register codes through 200 ohm.

| Block | Ports (then `vdd vss`) | Design |
|---|---|---|
| `clk_buf` | `in inb out outb` | complementary CMOS buffer with cross-coupled inverters for low skew |
| `clk_div2` | `clk clkb rstb q qb` | static master-slave divider, both latches cleared by `rstb` |
| `ser_mux2` | `d0 d1 clk clkb y` | 2:1 mux, d0 out while `clk` is low, d1 retimed by a latch and out while it is high |
| `ser_mux2_hr` | `d0 d1 clk clkb y` | the same at 1 GHz, sized for the driver input |
| `tx_driver` | `din park oe leg7..leg0 pad` | eight 350 ohm legs (73% rppd), break-before-make pre-driver, `park` pulls the pad low, `oe` low turns every leg off so the pad floats |
| `pad_esd` | `pad` | 2 kV ESD diodes and 148 fF of MIM, 200 fF at mid-rail |
| `slicer` | `inp inn clk q qb` | NMOS-input StrongARM with a tail kick released by a delayed clock, a PMOS pair on the latch nodes for the low codes and a push-pull output with keepers; `copies` scales the kick MIM of an `m` instance |
| `vref_dac` | `code5..code0 en vref` | 45 + 63 + 45 rppd units (2.55 kohm), 8 x 8 decode, one-hot transmission gates, 6 pF MIM |
| `strobe_rx` | `inp inn en hyst1 hyst0 out` | 2/3 rppd attenuators, PMOS-input preamplifier, NMOS mirrors with a small bleed into a minimum-length latch of cross-coupled PMOS shunted by diode PMOS, analog and CMOS buffers; drawn |
| `strobe_delay` | `in code5..code0 out outb` | 42-stage inverter chain with 63 switched MOS-gate unit loads in eight modules, filled in turn, each with its own fine-code enables, so that a code step switches one unit |
| `strobe_gate` | `in gate out` | NAND and inverter between `strobe_rx` and `strobe_delay`, `out` low while `gate` is low; not yet in the lane |
| `strobe_buf` | `in inb out outb` | two matched inverter stages a phase, cross-coupled between phases, sized for about 260 fF |
| `reset_sync` | `clk clkb rstb_in rstb` | one a byte: two kit flip-flops on the 1 GHz pair and a `buf_8`, so every DQ's dividers leave reset in the same cycle |

The `strobe_rx` follows the clockless comparator of "Design of Event-Driven Automatic Gain Control
and High-Speed Data Path for Multichannel Optical Receiver Arrays" (J. Verbrugghe, Ghent
University), sections 5.5.2 and 5.6.1. Its PMOS pair would sit at a VDD/2 common mode with almost
no tail headroom, so each input first goes through a 2/3 divider of rppd with MIM across it, which
puts the pair's gates at about 0.4 V. Hysteresis and offset at the pads are the internal values
times 1.5. The bias reference runs near its zero-TC density, so I_B/g_m stays flat over
temperature, and the four codes are 10.0, 16.9, 24.1 and 31.4 mV at tt on the extracted netlist. The slicer kicks its tail
source about 0.3 V below ground through a 40 fF MIM when the clock rises, so that a VREF of 0.34 V
still turns the input pair on. The slicer design notes give the reason.

The interposer (`channel/interposer.sp`) is a three-conductor coupled RLGC ladder of 26 sections
with skin-effect and dielectric branches. Its loss is 2.0 dB at 1 GHz between 50 ohm ports at tt,
and `chan_rho` scales its metal resistivity at the other corners.

![Interposer loss](doc/channel_loss.png)

![Eye at the slicer input](doc/eye_tt.png)

## The drawn receiver

`strobe_rx` is the one block drawn. `layout/strobe_rx.py` places the kit's PCells and draws the
wires in about 800 lines of klayout.db, reading each device's size from `spice/strobe_rx.sp`, and
`make layout` writes `build/gds/strobe_rx.gds`. The input pair sits in the middle as two rows of
four units in common centroid, in a well of its own tied to `tail`, with the tail device split
into the wells on either side. The mirrors, the latch, the hysteresis segments and the buffers
are mirrored about the same axis above it, the kickback capacitors lie over the pair, and the
attenuators sit at the two sides. Every matched row has dummies at its ends and a guard ring.

![strobe_rx layout](doc/strobe_rx_layout.png)

`signoff run signoff/strobe_rx.toml` checks it alone: the kit's DRC deck finds no error, LVS
matches 67 devices and the 8 ports, and the extracted netlist (capacitance only) holds the top
code inside 20 to 40 mV at the five corners. The block is 136.4 by 102.5 um (13,976 um2) with
780 fF of wiring, of which 22.6 and 22.0 fF sit on the latch nodes `xp` and `xm`. The `blocks`
bench prints the area and the wiring as `strobe_rx_area_um2` and `strobe_rx_wiring_ff`.

The first drawing was far slower than its schematic, whose wire loads had been estimated at 1 to
2 fF a node, and at the slow corners it missed the first strobe edge after parking. The layout
was compacted around the latch and the circuit changed (a bleed into the mirror diodes, a latch
at minimum length, wider mirror outputs and buffers); the design notes give the steps. The table
compares the schematic of the present circuit with its extraction, each from a `blocks` run
(schematic: `python3 -m sigla.bench blocks --only strobe_rx` at each corner; extracted:
`signoff sim signoff/sigla.toml blocks strobe_offset`, both on 2026-12-21).

| Figure, schematic / extracted | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| hysteresis, code 0 (mV) | 10.8 / 10.0 | 10.0 / 9.2 | 11.4 / 10.6 | 10.4 / 9.6 | 8.0 / 7.2 |
| hysteresis, code 1 (mV) | 17.8 / 16.9 | 17.5 / 16.6 | 17.1 / 16.2 | 17.1 / 16.3 | 15.3 / 14.3 |
| hysteresis, code 2 (mV) | 25.0 / 24.1 | 25.4 / 24.4 | 22.8 / 21.9 | 24.0 / 23.0 | 23.3 / 22.4 |
| hysteresis, top code (mV) | 32.4 / 31.4 | 33.5 / 32.3 | 28.4 / 27.6 | 31.0 / 30.1 | 31.8 / 30.7 |
| delay at 1 GHz, 60 ps edges (ps) | 186 / 243 | 255 / 336 | 208 / 281 | 148 / 189 | 209 / 253 |
| duty-cycle error (ps) | 0.7 / 1.2 | 2.1 / 2.4 | 9.3 / 10.6 | 4.1 / 5.4 | 11.7 / 14.4 |
| first edge after parking (ps) | 209 / 282 | 311 / 413 | 193 / 274 | 163 / 217 | 312 / 368 |
| wake-up (ns) | 21.20 / 21.28 | 21.30 / 21.42 | 21.19 / 21.30 | 21.15 / 21.21 | 21.30 / 21.36 |
| supply current (uA) | 2063 / 2062 | 1637 / 1643 | 1536 / 1534 | 2550 / 2548 | 2759 / 2766 |

The delay rows of this table were measured with 60 ps edges straight into the receiver. The
`blocks` bench now also feeds it through the pads and interposer from a 50 ohm source, because the
line's slower edge adds delay, and gives 299 ps at tt extracted (`python3 -m sigla.bench blocks
--only strobe_rx` on the extracted netlist of the CI run of 8a5a7ac, 2026-12-22). The model and
the lane take that delay. The wiring takes off about 0.9 mV from every code and adds 40 to 80 ps of delay. Over 30
fixed-seed mismatch samples at tt the offset spans -6.9 to +9.3 mV on the schematic (sigma
4.2 mV) and -5.1 to +5.6 mV extracted (sigma 3.1 mV), against a limit of +-10 mV. The extraction
splits every device into its fingers, each with a mismatch draw of its own, so the two sets of
samples differ draw by draw. Before the change the schematic's offset spanned -4.5 to +5.6 mV:
the short latch costs offset.

## Known weak points

These miss a budget of the plan or a case found at crossed corners, not a row of the
specification, and are worth a look before the blocks are drawn. All figures are from the
schematic.

- With the byte's data timing the slicer's every-device stress reaches 1.70 V at the crossed
  corner `sf_cold_high`, and the kit's safe-operating check warns at `sf_cold_low` (297 times),
  `sf_cold_high` (19,800), `sf_hot_high` (748), `fs_cold_high` (10,580) and `ff_wcs_cold`
  (12,520) (schematic, `python3 -m sigla.crossed --only slicer`, 2026-12-23). The kick scales
  with VDD while its need is set at `ss_cold` and 1.14 V, so the slicer needs a front end for low
  VREF whose kick does not scale with supply.
- At the crossed corner with slow transistors and fast passives (`ss_bcs_hot`, 125 °C, 1.14 V)
  the slicer makes every decision but leaves 82.2 ps from `q` to its clock's fall, under the
  100 ps that `slicer_resolve_slack` holds at the sign-off corners (same run,
  `doc/crossed_corners.rst`). The present `strobe_rx` passes at all ten crossed corners.
- `strobe_rx` takes 299 ps at tt and 397 ps at `ss_hot` extracted when fed through the interposer, its inputs carry about 185 fF
  each, and it draws about 2.1 mA at tt, 0.6 mA more than before it was drawn. Training absorbs
  the delay, but it adds to the strobe path's jitter. Its offset over mismatch (-5.1 to +5.6 mV
  extracted, -6.9 to +9.3 mV on the schematic) leaves little room inside +-10 mV, because the
  latch is at minimum length for speed.
- `vref_dac` draws 470 uA at tt (26 fJ/bit more than before) and leaks 5.6 uA when disabled at
  `ff_hot`. A full-scale step with the byte's load settles in 45.7 ns at `ss_cold`, 71% of
  `settle_words`.
- The largest strobe delay step is 1.17 times the mean at `ff_hot`, over the plan's 1.15.
- The transmit side's duty-cycle distortion and driver skew reach 48.8 ps at the crossed corner
  with slow transistors and fast passives, over the plan's 40 ps.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `spice/top/` holds the DQ serialiser level and the byte's reset synchroniser, both built of blocks and kit cells |
| `layout/` | the drawing script of `strobe_rx` and the script of its picture |
| `channel/` | the interposer model (not IP) |
| `benches/` | ngspice decks; `benches/standins/` holds the behavioural stand-ins used to bring the lane up |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's configuration, constraints and scripts for the kit's stock OpenROAD flow |
| `tb/` | the logic's Verilator bench and its Icarus reset test |
| `model/` | the real-number model, its parameter files for the logic bench, and the eye budget |
| `sigla/` | the command benches, measurements, model driver and plots |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | design review, design notes, crossed corners and plots |
