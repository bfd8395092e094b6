* sarf_tspc_1 - true single-phase-clock D flip-flop (Yuan-Svensson, 11 transistors)
* Q takes D at the rising edge of CLK.
* N1 pre-charge, N2 transfer, N3 retention (names as in the TSPC reference, Fig. 2)
.subckt sarf_tspc_1 D CLK Q VDD VSS
* stage 1: N1 = !D while CLK is low (series pull-up VDD-P(CLK)-x1-P(D)-N1)
XP1 x1 CLK VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XP2 N1 D x1 VDD sg13_lv_pmos w=0.68u l=0.13u
XN1 N1 D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* stage 2: N2 pre-charged while CLK low, discharged at CLK high if N1 high
XP3 N2 CLK VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XN2 N2 N1 x2 VSS sg13_lv_nmos w=0.6u l=0.13u
XN3 x2 CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* stage 3: retention node N3
XP4 N3 N2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN4 N3 CLK x3 VSS sg13_lv_nmos w=0.74u l=0.13u
XN5 x3 N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* stage 4: output inverter
XP5 Q N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN6 Q N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
