* SARF chain buffer, drive 1: X = A (two inverters, balanced rise/fall)
.subckt sarf_chbuf_1 A X VDD VSS
* input stage: net1 = !A
XN1 net1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 net1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* output stage: X = !net1
XN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
