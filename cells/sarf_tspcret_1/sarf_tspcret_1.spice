* sarf_tspcret_1 - TSPC D flip-flop with a retention loop on N3 (19 transistors)
* Q takes D at the rising edge of CLK.  RETB = 1: normal mode, loop off.
* RETB = 0 (clock parked low): a two-inverter loop holds the retention node N3.
* N1 pre-charge, N2 transfer, N3 retention, N3B loop node, RET = !RETB
.subckt sarf_tspcret_1 D CLK RETB Q VDD VSS
* stage 1: N1 = !D while CLK is low (series pull-up VDD-P(D)-x-P(CLK)-N1)
XP1 x D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XP2 N1 CLK x VDD sg13_lv_pmos w=0.64u l=0.13u
XN1 N1 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
* stage 2: N2 pre-charged while CLK low, discharged at CLK high if N1 high
XP3 N2 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN2 N2 N1 a VSS sg13_lv_nmos w=0.64u l=0.13u
XN3 a CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
* stage 3: retention node N3
XP4 N3 N2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XN4 N3 CLK b VSS sg13_lv_nmos w=0.64u l=0.13u
XN5 b N2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
* stage 4: output inverter
XP5 Q N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN6 Q N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* retention loop: inverter N3 -> N3B
XP6 N3B N3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN7 N3B N3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* tri-state inverter N3B -> N3, on while RETB = 0 (VDD-P(N3B)-y-P(RETB)-N3, N3-N(N3B)-c-N(RET)-VSS)
XP7 y N3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP8 N3 RETB y VDD sg13_lv_pmos w=0.3u l=0.13u
XN8 N3 N3B c VSS sg13_lv_nmos w=0.3u l=0.13u
XN9 c RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* RET = !RETB
XP9 RET RETB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN10 RET RETB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
