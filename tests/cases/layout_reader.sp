* Known netlist for the layout reader tests
.subckt other a b vss
XMother a b vss vss sg13_lv_nmos w=9u l=9u ng=9
.ends other

.SUBCKT pair inp inn tail outp outm vdd vss params: copies=2 unit=0.5u
* input pair
XMinp outm inp tail vss sg13_lv_nmos w=4u l=0.13u ng=4 $ the widest device
XMinn outp inn tail vss
+ sg13_lv_nmos w=4000n
+ l=130n ng=4
* loads, sized from the parameters
XMlp outm outm vdd vdd sg13_lv_pmos w={unit*copies*(1+1)} l={0.5u-(0.2u/2)} ng=1
XMlm outp outm vdd vdd sg13_lv_pmos w=2e-6 l=400n ng=1
XRtail tail vss vss rppd w=1u l=25u
XCkick outm inp cap_cmim w=5.16u l={5.16u*copies}
Vsense tail tail_sense 0
.ends pair
