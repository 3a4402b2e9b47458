* Strobe delay line, in to out delay of both edges at every code
* The caller sets seg, the time given to each code. Code bits change at the start of
* each segment, and one 500 ps strobe pulse follows once the loads have settled.

.param lead=100p width=500p

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vhalf half 0 {vdd/2}

* strobe receiver buffer stand-in
vsrc src 0 pulse({vdd} 0 {lead} 40p 40p {width-40p} {seg})
xdrive in src vdrive 0 sg13g2_inv_2

* binary count, one code per segment
vc0 code0 0 pulse(0 {vdd} {seg} 40p 40p {seg-40p} {2*seg})
vc1 code1 0 pulse(0 {vdd} {2*seg} 40p 40p {2*seg-40p} {4*seg})
vc2 code2 0 pulse(0 {vdd} {4*seg} 40p 40p {4*seg-40p} {8*seg})
vc3 code3 0 pulse(0 {vdd} {8*seg} 40p 40p {8*seg-40p} {16*seg})
vc4 code4 0 pulse(0 {vdd} {16*seg} 40p 40p {16*seg-40p} {32*seg})
vc5 code5 0 pulse(0 {vdd} {32*seg} 40p 40p {32*seg-40p} {64*seg})

xdut in code5 code4 code3 code2 code1 code0 out outb vdd 0 strobe_delay

* slicer clock input, flip-flop clock pin and route, estimated
cout out 0 25f
coutb outb 0 25f

* the step is capped because crossings are interpolated between time points
.tran 10p {64*seg}

* Sparse 1.3 lost the operating point at ss_cold, KLU finds it
.option klu

.control
run
wrdata strobe_delay_sweep.txt v(in) v(out) v(half)
.endc
.end
