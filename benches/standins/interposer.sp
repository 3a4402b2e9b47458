* behavioural stand-in, used only while the lane is brought up: three uncoupled lossy lines
.subckt interposer a1_in v_in a2_in a1_out v_out a2_out
ra a1_in a1m 25
ta a1m 0 a1_out 0 z0=50 td=27p
rv v_in vm 25
tv vm 0 v_out 0 z0=50 td=27p
rb a2_in a2m 25
tb a2m 0 a2_out 0 z0=50 td=27p
.ends
