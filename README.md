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
 word bits (kit flip-flops on clk250, standing in for the RTL 16:8 stage)
   |  8 x 250 Mb/s
 ser_mux2 x4 (clk250) -> ser_mux2 x2 (clk500) -> ser_mux2_hr (1 GHz) -> tx_driver -> pad_esd
   ^                         ^                      ^                                  |
 clk_div2 <------------- clk_div2 <------------- clk_buf <-- bench clk1g/clk1g_b       | 4 mm interposer,
                                                    |                                  | two aggressors
 run (flip-flop on 1 GHz) -> ser_mux2_hr x2 -> tx_driver x2 -> pad_esd x2             |
                                                    | strobe pair, one aggressor       v
                          pad_esd x2 -> strobe_rx -> strobe_delay -> dqs_d / dqs_d_b   pad_esd
                                                                         |            |
                                          vref_dac -> vref -> slicer (dqs_d)   <------+-> q_even
                                                             slicer (dqs_d_b) <------+-> q_odd
                                                             each captured by a kit flip-flop
                                                             on the opposite strobe edge
```

## Results

RESULTS_TABLE

## Running it

The sign-off tool `signoff` must be on the PATH, with ngspice 45 and the IHP SG13G2 kit under
`PDK_ROOT`. The project needs `signoff` but does not contain it. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open
items in `signoff/pending`.

Run the transistor lane at the typical corner:

    signoff sim signoff/sigla.toml lane --corner tt

Run the tests and the whole sign-off as CI does (this is the test command that `.ci/run` calls
before `signoff run signoff/sigla.toml`):

    make test

`make blocks CORNER=ss_hot` prints every block's figures at one corner. Outside signoff the same
benches run with `python3 -m sigla.bench blocks --corner tt --only strobe_rx`.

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
