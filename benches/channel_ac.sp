Sigla interposer, victim S21 and crosstalk from aggressor 1 between 50 ohm ports

* victim driven
Vthru thru_src 0 dc 0 ac 1
Rthru_source thru_src thru_in 50
Rthru_load thru_out 0 50
Rthru_a1_in thru_a1_in 0 50
Rthru_a1_out thru_a1_out 0 50
Rthru_a2_in thru_a2_in 0 50
Rthru_a2_out thru_a2_out 0 50
Xthru thru_a1_in thru_in thru_a2_in thru_a1_out thru_out thru_a2_out interposer

* aggressor 1 driven
Vcross cross_src 0 dc 0 ac 1
Rcross_source cross_src cross_a1_in 50
Rcross_a1_out cross_a1_out 0 50
Rcross_near cross_near 0 50
Rcross_far cross_far 0 50
Rcross_a2_in cross_a2_in 0 50
Rcross_a2_out cross_a2_out 0 50
Xcross cross_a1_in cross_near cross_a2_in cross_a1_out cross_far cross_a2_out interposer

.control
ac lin 1601 0 80g
wrdata channel_ac.txt v(thru_src) v(thru_out) v(cross_src) v(cross_near) v(cross_far)
.endc
.end
