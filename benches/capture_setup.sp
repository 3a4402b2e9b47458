Capture flip-flop setup and hold against one clock edge, about 40 devices over 3 ns a run
* The caller sets data_rise (1 when the first data edge takes d from low to high), data_change,
* when the data source first switches, and data_back, when it switches back. The clock edge
* under test is the second one, at about 2.03 ns.

Vdd vdd 0 {vdd}

* clock and data through kit inverters, edges like those of the strobe buffer and the slicer
Vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Xck clk ck0 vdd 0 sg13g2_inv_1
Vdata data_source 0 pwl(0 {vdd*data_rise} {data_change} {vdd*data_rise}
+ {data_change+40p} {vdd*(1-data_rise)} {data_back} {vdd*(1-data_rise)} {data_back+40p} {vdd*data_rise})
Xdata d data_source vdd 0 sg13g2_inv_1

* the lane's capture cell, loaded by a kit inverter
Xcapture q q_b clk d vdd vdd 0 sg13g2_dfrbp_1
Xload load q vdd 0 sg13g2_inv_1

.meas tran clock_at when v(clk)='vdd/2' rise=2
.meas tran change_at when v(d)='vdd/2' cross=1
.meas tran back_at when v(d)='vdd/2' cross=2
.meas tran output_at when v(q)='vdd/2' cross=1 td=1.6n
.meas tran output_level find v(q) at=2.95n
.meas tran supply_level find v(vdd) at=1n

* the blocks bench makes about 40 runs of this deck, a minute of CPU at tt
.control
tran 1p 3n
.endc
.end
