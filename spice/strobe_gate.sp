* Read strobe gate between strobe_rx and strobe_delay, an AND with out low while the gate is closed
.subckt strobe_gate in gate out vdd vss

* NAND with in on top of the stack
* The gate device sits next to vss, so while the gate is open the stack's middle node is
* already discharged and in alone sets the edge. With in parked low the PMOS on in holds
* nand high whichever way the gate moves.
XPin nand in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ sets the falling delay, matched to the stack
XPgate nand gate vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static, holds nand while closed
XNin nand in mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ input load near strobe_delay's own
XNgate mid gate vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ stack partner
cw_nand nand vss 0.5f

* output inverter
XPout out nand vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ a delay line stage, for one fanout
XNout out nand vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
cw_out out vss 1f
.ends strobe_gate
