* strobe_gate fed by strobe_rx at 1 GHz and loaded by strobe_delay's input, the gate moved at every phase
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vhigh high 0 {vdd}

* 1 GHz pair with 60 ps edges from 50 ohm, parked (p low, n high) until 3 ns and from 7 to 10 ns
vclock clock 0 pulse(0 1 0.2n 60p 60p 440p 1n)
vrun run 0 pwl(0 0 3n 0 3.001n 1 7n 1 7.001n 0 10n 0 10.001n 1)
bp ps 0 v = {vdd} * v(clock) * v(run)
bn ns 0 v = {vdd} - v(ps)
rp ps inp 50
rn ns inn 50

xrx inp inn high high high in vdd 0 strobe_rx
xgate in gate out vdd 0 strobe_gate

* The delay line's first two stages with their own sizes stand in for the whole line, since only its
* input loads out. At tt (schematic) the gate's delays matched those with the whole line within
* 0.01 ps, at a quarter of its CPU time.
xload0_n n0 out 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xload0_p n0 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
cw_n0 n0 0 1f
xload1_n n1 n0 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xload1_p n1 n0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* The gate opens at 1.6 ns and closes at 8.6 ns while the pair is parked. The sweep then opens it
* at 12 ns + k 2.125 ns and closes it 1 ns later (k = 0 to 7), so each move steps through the cycle
* by 125 ps. It waits a cycle after parking, because strobe_rx's first edge after parking comes late
* at some corners. The gate comes through a kit inverter, so the source is inverted.
vgate gate_src 0 pwl
+ 0 {vdd} 1.6n {vdd} 1.64n 0 8.6n 0 8.64n {vdd}
+ 12.000n {vdd} 12.040n 0 13.000n 0 13.040n {vdd}
+ 14.125n {vdd} 14.165n 0 15.125n 0 15.165n {vdd}
+ 16.250n {vdd} 16.290n 0 17.250n 0 17.290n {vdd}
+ 18.375n {vdd} 18.415n 0 19.375n 0 19.415n {vdd}
+ 20.500n {vdd} 20.540n 0 21.500n 0 21.540n {vdd}
+ 22.625n {vdd} 22.665n 0 23.625n 0 23.665n {vdd}
+ 24.750n {vdd} 24.790n 0 25.750n 0 25.790n {vdd}
+ 26.875n {vdd} 26.915n 0 27.875n 0 27.915n {vdd}
xgate_drive gate gate_src vdd_bench 0 sg13g2_inv_1

.option klu

.control
tran 5p 29n
wrdata strobe_gate.txt v(in) v(gate) v(out) v(vdd)
.endc
.end
