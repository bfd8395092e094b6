* SARF transmission-gate 2:1 routing mux with restoring output: X = S ? A1 : A0
* S and SN are complementary (config bit Q and QN); no select inverter.
.subckt sarf_tgmux2_1 A0 A1 S SN X VDD VSS
* TG0: A0 -> M, on when S=0 (nmos gate SN, pmos gate S)
XN0 M SN A0 VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 M S A0 VDD sg13_lv_pmos w=0.66u l=0.13u
* TG1: A1 -> M, on when S=1 (nmos gate S, pmos gate SN)
XN1 M S A1 VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 M SN A1 VDD sg13_lv_pmos w=0.66u l=0.13u
* restoring stage 1: MB = !M
XN2 MB M VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 MB M VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* output stage, drive 1: X = !MB
XN3 X MB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 X MB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
