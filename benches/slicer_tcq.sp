Slicer clock-to-q, capture, energy, clock load, kickback and device stress
.param SWSOA=1

Vdd vdd 0 {vdd}

* clock through a kit inverter, rising at about 1.06, 2.06, 3.06, 4.06 and 5.06 ns
Vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Xck clkdrv ck0 vdd 0 sg13g2_inv_1
Vclk clkdrv clk 0

* VREF through about 2.6 kohm of rppd onto the 2 pF node
Vref vref0 0 {vref}
Xrref vref0 inn 0 rppd w=0.5u l=5u
Xcref inn 0 cap_cmim w=36.5u l=36.5u
.ic v(inn)={vref}

* data from 50 ohm, changing half a UI after each clock edge
* In the byte the next bit reaches a slicer about 250 ps after its clock, and here it is always
* the opposite one, so every decision regenerates against a flipping input. The first decision
* (high) only warms up the boost node, then low, high, low.
Vdata data 0 pwl(0 {vhigh} 1.30n {vhigh} 1.34n {vlow} 2.30n {vlow} 2.34n {vhigh} 3.30n {vhigh} 3.34n {vlow}
+ 4.30n {vlow} 4.34n {vhigh})
Rdata data inp 50

Vslicer vdds 0 {vdd}
Xslicer inp inn clk q qb vdds 0 slicer

* capture flop on the slicer's phase, one period after each decision
* Its clock has an inverter of its own, so that the slicer's clock edge and charge stay as before.
Xcapclk capclk ck0 vdd 0 sg13g2_inv_1
Xcapture qcap qcapb capclk q vdd vdd 0 sg13g2_dfrbp_1

.meas tran tcq_rise trig v(clk) val='vdd/2' rise=3 targ v(q) val='vdd/2' rise=1 td=3n
.meas tran tcq_fall trig v(clk) val='vdd/2' rise=4 targ v(q) val='vdd/2' fall=1 td=4n
.meas tran captured_low1 find v(qcap) at=3.9n
.meas tran captured_high find v(qcap) at=4.9n
.meas tran captured_low2 find v(qcap) at=5.9n
* slicer output at mid-supply to the capture edge that takes it
.meas tran window_rise trig v(q) val='vdd/2' rise=1 td=3n targ v(capclk) val='vdd/2' rise=4
.meas tran window_fall trig v(q) val='vdd/2' fall=1 td=4n targ v(capclk) val='vdd/2' rise=5
* slicer output at mid-supply to its own clock's falling edge, where precharge starts
.meas tran resolve_rise trig v(q) val='vdd/2' rise=1 td=3n targ v(clk) val='vdd/2' fall=1 td=3n
.meas tran resolve_fall trig v(q) val='vdd/2' fall=1 td=4n targ v(clk) val='vdd/2' fall=1 td=4n
.meas tran clk_charge integ i(Vclk) from=2.9n to=3.3n
.meas tran supply_charge integ i(Vslicer) from=2.55n to=4.55n
.meas tran supply_level find v(vdds) at=3n
.meas tran inn_max max v(inn) from=2.5n to=4.6n
.meas tran inn_min min v(inn) from=2.5n to=4.6n
* proves that the kit's safe-operating check was on in this run
.meas tran soa_switch param='SWSOA'

* about 65 devices over 5.95 ns a run, 15 runs in the blocks bench at ss_cold
.control
tran 2p 5.95n
.endc

* terminal voltages of every slicer device, written after the run
.include probes.spice
.end
