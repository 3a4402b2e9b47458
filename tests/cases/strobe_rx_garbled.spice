* strobe_rx with a capacitor that has no value
.subckt strobe_rx inp inn en hyst1 hyst0 out vdd vss
Cw0 a btail
.ends strobe_rx
