* strobe_rx delay and duty-cycle distortion at 1 GHz, fed through the strobe path
* The pair comes through the lane's pads and interposer, because strobe_rx's delay depends on the
* edge it gets: 60 ps edges from 50 ohm straight into the receiver read about 60 ps shorter than
* the lane. This is the delay that the model and the lane's code rule take. A 50 ohm source stands
* in for tx_driver (2.5 ps apart at tt), so a driver slip does not stop the receiver's own bench.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vtx vdd_tx 0 {vdd}
ven en 0 {vdd}
vh1 hyst1 0 {vdd}
vh0 hyst0 0 {vdd}

* complementary 1 GHz pair, 40 ps edges from 50 ohm, parked p low and n high until 1 ns
vsp ps 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
vsn ns 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
rp ps p_pad 50
rn ns n_pad 50
xpad_p p_pad vdd_tx 0 pad_esd
xpad_n n_pad vdd_tx 0 pad_esd

* the pair's quiet neighbour terminated at the near end
ra3 a3 0 50
xpad_a3 a3 vdd_tx 0 pad_esd
xline a3 p_pad n_pad a3_far inp inn interposer
xpad_a3_far a3_far vdd_tx 0 pad_esd
xpad_p_far inp vdd_tx 0 pad_esd
xpad_n_far inn vdd_tx 0 pad_esd

X1 inp inn en hyst1 hyst0 out vdd 0 strobe_rx

* next stage: strobe delay input, kit inverter plus wire
Xload load out vddl 0 sg13g2_inv_2
cload out 0 5f

* The far-end crossing comes about 90 ps after each source edge; an edge that the end of the run
* cuts off before its answer is not counted.
.control
tran 1p 8.25n
wrdata delay.txt v(inp) v(inn) v(out) v(vdd)
.endc
.end
