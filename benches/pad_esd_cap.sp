pad_esd capacitance at mid-rail

vsupply vdd 0 {vdd}
vprobe pad 0 dc {vdd/2} ac 1
xpad pad vdd 0 pad_esd

.control
ac lin 1 1e9 1e9
let pad_cap_ff = -imag(i(vprobe)) / (2 * pi * 1e9) * 1e15
print pad_cap_ff
.endc
.end
