Slicer input-referred noise at the start of evaluation

Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 {vcm}

Xslicer inp inn clk q qb vdd 0 slicer

* The StrongARM has no DC state inside evaluation, so we hold it there. The mid nodes sit at
* their precharge level and the boost node at its mean from the clock edge to the latch taking
* over, from the transient at this corner, and the pair's drain currents flow into the holding
* sources. Only the product of the input noise and gm_hold is used, which the hold point hardly moves.
Vmid_p xslicer.mid_p vdd 0
Vmid_n xslicer.mid_n vdd 0
Vboost xslicer.boost 0 {boost}

* differential drain current as a voltage, 1 V/A
Hsense_p sense_p 0 Vmid_p 1
Hsense_n sense_n 0 Vmid_n 1
Rsense_p sense_p 0 1g
Rsense_n sense_n 0 1g

.control
op
let gm_hold = @n.xslicer.xinput_p.nsg13_lv_nmos[gm]
print gm_hold
noise v(sense_p, sense_n) Vinp dec 20 1meg 100g
setplot noise1
wrdata slicer_noise.txt inoise_spectrum
.endc
.end
