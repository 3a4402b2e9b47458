* VREF at the byte's 16 slicers: kickback at the decisions and code-step settling
* stimulus.spice holds the code and data sources and the length of the run
.include stimulus.spice
.param SWSOA=1

Vdac vdd_dac 0 {vdd}
Vslicers vdd_rx 0 {vdd}
Vbench vdd_bench 0 {vdd}

* strobe phases from strobe_buf, about 60 ps edges at the far pin
* A 50 ohm source drives the near pair and, through 400 um of route, the m=7 pair.
Vdqs dqs_source 0 pulse(0 {vdd} 0.2n 75p 75p 425p 1n)
Vdqs_b dqs_b_source 0 pulse({vdd} 0 0.2n 75p 75p 425p 1n)
Rdqs dqs_source dqs_near 50
Rdqs_b dqs_b_source dqs_b_near 50
Cw_dqs_near dqs_near 0 40f
Cw_dqs_b_near dqs_b_near 0 40f
Rroute_dqs dqs_near dqs_far 60
Rroute_dqs_b dqs_b_near dqs_b_far 60
Cw_dqs_far dqs_far 0 40f
Cw_dqs_b_far dqs_b_far 0 40f

* codes and enable through a logic cell's output resistance
Ren en_source en 1k
Ven en_source 0 {vdd}
Rcode5 code5_source code5 1k
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Xdac code5 code4 code3 code2 code1 code0 en vref vdd_dac 0 vref_dac
Cw_vref_route vref 0 80f

* own DQ pair near, the other seven as one m=7 pair
* Each pair takes its data from a bench source with the far-end edge; both carry the same
* pattern, so all 16 kicks are coherent.
Rdata_near data_near_source data_near 50
Rdata_far data_far_source data_far 50
Xeven data_near vref dqs_near q_even q_even_b vdd_rx 0 slicer
Xodd data_near vref dqs_b_near q_odd q_odd_b vdd_rx 0 slicer
Xeven_far data_far vref dqs_far q_even_far q_even_far_b vdd_rx 0 slicer m=7 copies=7
Xodd_far data_far vref dqs_b_far q_odd_far q_odd_far_b vdd_rx 0 slicer m=7 copies=7

* memory-core capture, each slicer's flip-flop on its own strobe phase
Xcapture_even bit_even bit_even_b dqs_near q_even vdd_bench vdd_bench 0 sg13g2_dfrbp_1
Xcapture_odd bit_odd bit_odd_b dqs_b_near q_odd vdd_bench vdd_bench 0 sg13g2_dfrbp_1
Xcapture_even_far bit_even_far bit_even_far_b dqs_far q_even_far vdd_bench vdd_bench 0 sg13g2_dfrbp_1 m=7
Xcapture_odd_far bit_odd_far bit_odd_far_b dqs_b_far q_odd_far vdd_bench vdd_bench 0 sg13g2_dfrbp_1 m=7

* proves that the check was on in this run
.meas tran soa_switch param='SWSOA'
.meas tran supply_level find v(vdd_rx) at=1n

.control
* Go straight to gmin stepping, because plain Newton needs about 1000 iterations
* on the decode stacks.
option noopiter
run
wrdata vref_byte.txt v(vref) v(dqs_near) v(dqs_b_near) v(dqs_far) v(data_near) v(q_even) v(q_odd) i(vdac)
* Batch mode would run the .tran a second time after this block.
quit
.endc
.end
