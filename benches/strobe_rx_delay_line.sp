* strobe_rx delay and duty-cycle distortion at 1 GHz, fed through the strobe path
* The pair comes through the lane's own drivers, pads and interposer, because strobe_rx's delay
* depends on the edge it gets: 60 ps edges from 50 ohm read about 60 ps shorter than the lane.
* This is the delay that the model and the lane's code rule take.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vtx vdd_tx 0 {vdd}
vbench vdd_bench 0 {vdd}
ven en 0 {vdd}
vh1 hyst1 0 {vdd}
vh0 hyst0 0 {vdd}
von on 0 {vdd}

* driver inputs through kit inverters, the pair parked p low and n high until 1 ns
vsp ps 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
vsn ns 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
xinv_p din_p ps vdd_bench 0 sg13g2_inv_4
xinv_n din_n ns vdd_bench 0 sg13g2_inv_4
xdriver_p din_p 0 0 on on on on on on on p_pad vdd_tx 0 tx_driver
xdriver_n din_n 0 0 on on on on on on on n_pad vdd_tx 0 tx_driver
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

* The far-end crossing comes about 370 ps after each source edge, so the run ends after the last
* answer and before the next crossing.
.control
tran 1p 8.25n
wrdata delay.txt v(inp) v(inn) v(out) v(vdd)
.endc
.end
