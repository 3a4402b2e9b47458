# Sigla

Sigla is the write data slice of an HBM-style stacked-memory port on a silicon interposer: eight DQ
and one forwarded differential strobe at 2 Gb/s per pin, built in IHP SG13G2 with sg13_lv devices
(1.2 V ±5%, −40 to 125 °C). The transmitter serialises a 16-bit word at 125 MHz through CMOS 2:1
stages into a source-series-terminated driver. The line is 4 mm of interposer with no far-end
termination. The receiver clocks two StrongARM slicers, one per strobe edge, from a clockless
hysteresis comparator (`strobe_rx`) and a 6-bit delay line, against a 64-code resistor-string VREF.

The transistor lane simulates one DQ and the strobe. Every block of its data path is a
hand-written SPICE subcircuit on the kit's devices.

## Block diagram

```
                  bench clk1g / clk1g_b (50 ohm, 40 ps edges)
                                 |
                              clk_buf ---------------------------+  1 GHz
                                 |                               |
                   clk_div2 <----+                               |
                      | 500 MHz                                  |
    clk_div2 <--------+                                          |
       | 250 MHz (clk250, also clocks the word flip-flops)       |
       v                  v                 v                    v
 word bits -> ser_mux2 x4 (8:4) -> ser_mux2 x2 (4:2) -> ser_mux2_hr (2:1) -> tx_driver -> pad_esd ==+
 (8 x 250 Mb/s)                                                                                     |
                                                                                     DQ line, 4 mm,
 run -> flip-flop on 1 GHz -> ser_mux2_hr x2 -> tx_driver x2 -> pad_esd x2 ==+       two aggressors
                                                                             |                      |
                                          strobe pair, 4 mm, one aggressor   |                      |
                                                                             v                      v
                    strobe_delay <---- strobe_rx <----------------------- pad_esd x2             pad_esd
                   dqs_d |  | dqs_d_b                                                               |
                         v  v                                                                       |
          vref_dac --> slicer x2 <----------------------------------------------------------------+
                         |  |
                         v  v
               kit flip-flops on the opposite strobe edges (the memory core's first stage)
```

## Results

Every figure below is from the schematic (no block is drawn yet), from one `signoff run
signoff/sigla.toml` on 2026-12-20, which took 28 minutes on 8 cores (190 CPU-minutes). The lane
figures come from the transistor lane at each corner, with 144 bits of PRBS7 compared. A short
run proves no low error rate, and ngspice's devices are silent in transient, so no error rate is
claimed from these counts. The table was written by `python3 -m sigla.results build/signoff/sigla`
from that run.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 144 | 144 | 144 | 144 | 144 |
| PRBS7 errors | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input (mV) | at least 450 (slow) | 1188 | 1097 | 1123 | 1258 | 1251 |
| eye width at the slicer input (UI) | at least 0.6 (slow) | 0.918 | 0.866 | 0.858 | 0.970 | 0.954 |
| energy (pJ/bit) | at most 8 (tt) | 1.75 | 1.53 | 1.54 | 1.97 | 2.01 |
| strobe swing at the receive pads, differential p-p (mV) |  | 2422 | 2241 | 2332 | 2557 | 2525 |
| VREF code / delay code used |  | 32 / 28 | 31 / 2 | 32 / 41 | 32 / 42 | 31 / 26 |
| driver return loss at 1 GHz (dB) | at least 10 | 28.1 | 20.6 | 23.3 | 21.9 | 24.0 |
| strobe_rx hysteresis, top code (mV) | 20 to 40 | 36.1 | 34.0 | 27.1 | 37.1 | 25.2 |
| strobe_rx output edges while waking | 0 | 0 | 0 | 0 | 0 | 0 |
| VREF at code 0 (% of VDDQ) | at most 30 | 29.42 | 29.44 | 29.42 | 29.42 | 29.45 |
| VREF at code 63 (% of VDDQ) | at least 70 | 70.56 | 70.56 | 70.56 | 70.57 | 70.58 |
| VREF monotonic codes | 64 | 64 | 64 | 64 | 64 | 64 |
| VREF worst DNL (LSB) | under 0.5 | 0.0001 | 0.0005 | 0.0001 | 0.0001 | 0.0004 |
| strobe delay range (ps) | at least 500 | 728 | 1005 | 931 | 543 | 628 |
| largest strobe delay step (ps) | at most 25 (slow) |  | 17.4 | 16.3 |  |  |
| smallest strobe delay step (ps) | above 0 | 9.0 | 13.7 | 10.0 | 7.2 | 8.6 |

Over mismatch at tt (same run), the `strobe_rx` offset at the top code spans −5.45 to +6.9 mV in
30 fixed-seed samples (limit ±10 mV) and the VREF DNL is at most 0.037 LSB in 10 samples (limit
0.5 LSB).

The specification asks for the lane and the `strobe_rx` rows with `strobe_rx` extracted. It is
not drawn yet, so these rows pass on the schematic only, and the layout stays open. The model,
the logic, its flow, idle and the stretch rows are not built yet. Each open item is a row of
`signoff/pending`, which CI prints after every run, so the verdict is SIGNOFF OPEN.

## Running it

The sign-off tool `signoff` must be on the PATH, with ngspice 45 and the IHP SG13G2 kit under
`PDK_ROOT`. The project needs `signoff` but does not contain it. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open
items in `signoff/pending`.

Run the transistor lane at the typical corner:

    signoff sim signoff/sigla.toml lane --corner tt

Run the tests as CI does (CI then runs `signoff run signoff/sigla.toml` whole and prints the open
items; `bash .ci/run` does all of it):

    make test

`make blocks CORNER=ss_hot` prints every block's figures at one corner. Outside signoff the same
benches run with `python3 -m sigla.bench blocks --corner tt --only strobe_rx`, which writes its run
folders under `build/sim/`.

Python needs NumPy and Matplotlib (`requirements.txt`); pytest runs the tests.

## How the lane is run

The `lane` bench (`sigla/bench.py`, deck `benches/lane.sp`) first measures the blocks that set
the lane's codes, then runs one DQ and the strobe from power-up for 21 words of PRBS7, and
compares the bits captured by the memory-side flip-flops with the bits sent. The comparison locks
like a PRBS checker: every rotation of the 127-bit pattern is tried and the one with fewest errors
is counted, after the first 24 bits. Until the logic exists, the codes come from a stated rule on
the blocks' own figures at the same corner:

- VREF code: the code whose measured VREF is nearest VDD/2, because the far-end DQ swings rail to
  rail.
- Strobe delay code: data and strobe reach the receive pads edge-aligned, so the slicer clock lags
  a data edge by the `strobe_rx` delay plus the delay line's. The code whose total lag, modulo one
  UI, is nearest half a UI is used.

The eye is taken at the slicer input from the bits sent, at every phase and latency: height is the
inner opening at the best phase, width the run of phases at which ones stay above VREF + 25 mV and
zeros below VREF − 25 mV. Energy per bit is the charge of the DQ transmit and receive supplies plus
one eighth of the strobe, `strobe_rx`, `strobe_delay` and `vref_dac` supply, times VDD, over 128
bits. The bench flip-flops and aggressors have a supply of their own that is not counted.

A short run proves no low error rate, and ngspice's devices are silent in transient. The bit
counts are those simulated, and no error rate is claimed from them.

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
| `tx_driver` | `din park leg7..leg0 pad` | eight 350 ohm legs (73% rppd), break-before-make pre-driver, `park` pulls the pad low |
| `pad_esd` | `pad` | 2 kV ESD diodes and 148 fF of MIM, 200 fF at mid-rail |
| `slicer` | `inp inn clk q qb` | NMOS-input StrongARM with a boosted tail and a NAND SR latch |
| `vref_dac` | `code5..code0 en vref` | 45 + 63 + 45 rppd units, 8 x 8 decode, one-hot transmission gates, 2 pF MIM |
| `strobe_rx` | `inp inn en hyst1 hyst0 out` | PMOS-input preamplifier, cross-coupled latch shunted by diode devices, analog and CMOS buffers |
| `strobe_delay` | `in code5..code0 out outb` | 42-stage inverter chain with thermometer-switched MOS-gate loads |

The `strobe_rx` follows the clockless comparator of "Design of Event-Driven Automatic Gain Control
and High-Speed Data Path for Multichannel Optical Receiver Arrays" (J. Verbrugghe, Ghent
University), sections 5.5.2 and 5.6.1. Its four hysteresis codes are 15, 22, 29 and 36 mV at tt,
re-centred on the simulated corner spread so that the top code stays inside 20 to 40 mV. The slicer
kicks its tail source about 0.3 V below ground through a 40 fF MIM when the clock rises, so that a
VREF of 0.34 V still turns the input pair on. The slicer design notes give the reason.

The interposer (`channel/interposer.sp`) is a three-conductor coupled RLGC ladder of 26 sections
with skin-effect and dielectric branches. Its loss is 2.0 dB at 1 GHz between 50 ohm ports at tt,
and `chan_rho` scales its metal resistivity at the other corners.

![Interposer loss](doc/channel_loss.png)

![Eye at the slicer input](doc/eye_tt.png)

## Known weak points

These miss a budget of the plan, not a row of the specification, and are worth a look before the
blocks are drawn. All figures are from the schematic, in the block benches of the run above.

- The slicer's boost node swings about 0.3 V below ground, so its n+ junctions are forward biased
  for part of each evaluation. The layout must keep that node small and guarded.
- `vref_dac` settles a full-scale step in 37 ns at tt and 52 ns at `ss_cold` (6.5 word clocks),
  inside the 8 words of `settle_words` but close to the 10-word exit budget.
- The largest strobe delay step is 1.17 times the mean at `ff_hot`, over the plan's 1.15.
- The driver and pre-driver take 0.77 pJ/bit at tt against the plan's 0.6, and each slicer
  decision about 135 fJ against 100 fJ. The lane's total of 1.75 pJ/bit is far inside 8.
- `strobe_rx` takes 164 ps at tt and up to 214 ps at `ss_cold`. Training absorbs it, but it adds
  to the strobe path's jitter.
- The lane costs about 10 s of CPU per nanosecond, so the whole sign-off takes 190 CPU-minutes.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `spice/top/` holds the DQ serialiser level |
| `channel/` | the interposer model (not IP) |
| `benches/` | ngspice decks; `benches/standins/` holds the behavioural stand-ins used to bring the lane up |
| `sigla/` | the command benches, measurements and plots |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs |
| `doc/` | design review, design notes and plots |
