* Pad with 2 kV ESD diodes and MIM for the pad metal
.subckt pad_esd pad vdd vss
Xesd_up vdd pad vss diodevdd_2kv
Xesd_dn vdd pad vss diodevss_2kv

* The kit's bondpad model is empty, so the pad metal is a MIM. The diodes give 51.9 fF at
* 0.6 V and tt, and 9.885 um square adds 148.1 fF for 200 fF in all.
Xmetal pad vss cap_cmim w=9.885u l=9.885u
.ends pad_esd
