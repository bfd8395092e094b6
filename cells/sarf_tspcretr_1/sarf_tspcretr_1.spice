* sarf_tspcretr_1 : retention TSPC flop (4-stage 11T TSPC + RETB-gated keeper on N3)
* with asynchronous active-low reset RESET_B (Q=0 while RESET_B=0).
* Q takes D at CLK rising.  RETB=1: normal mode, keeper off.  RETB=0 (clock parked
* low): keeper loop N3 -> N3B -> N3 on.  Reset: PMOS (RESET_B) pulls N3 high and the
* NMOS (RESET_B) at node nr, shared by the stage-3 and keeper pull-downs, cuts every
* pull-down path of N3, so reset never fights stage 3 nor the keeper.
.subckt sarf_tspcretr_1 D CLK RETB RESET_B Q VDD VSS
* stage 1 : N1 = !D while CLK low
XP1 na CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XP2 N1 D na VDD sg13_lv_pmos w=0.74u l=0.13u
XN1 N1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* stage 2 : N2 precharged high while CLK low, discharged at CLK high if N1=1
XP3 N2 CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN2 nb N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 N2 CLK nb VSS sg13_lv_nmos w=0.74u l=0.13u
* stage 3 : N3 (pull-down N2/CLK over shared reset node r)
XP4 N3 N2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN4 N3 N2 nc VSS sg13_lv_nmos w=0.74u l=0.13u
XN5 nc CLK nr VSS sg13_lv_nmos w=0.74u l=0.13u
* reset
XP5 N3 RESET_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN6 nr RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* keeper: N3B = !N3 ; tri-state inverter N3B -> N3 enabled by RETB=0 / RET=1
XP6 ne N3B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XP7 N3 RETB ne VDD sg13_lv_pmos w=0.74u l=0.13u
XN7 N3 N3B nd VSS sg13_lv_nmos w=0.74u l=0.13u
XN8 nd RET nr VSS sg13_lv_nmos w=0.74u l=0.13u
XP8 N3B N3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN9 N3B N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* RET = !RETB
XP9 RET RETB VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN10 RET RETB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* output stage 4 : Q = !N3
XP10 Q N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN11 Q N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
