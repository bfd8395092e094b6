* SARF tri-state routing buffer, drive 4: Z = A when TE_B = 0, high impedance when TE_B = 1
* TE = !TE_B; output PMOS gate PG = NAND(A, TE); output NMOS gate NG = NOR(A, TE_B);
* single (unstacked) output devices, 4 fingers each.
.subckt sarf_tbuf_4 A TE_B Z VDD VSS
* enable inverter: te = !TE_B
XN1 te TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 te TE_B VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* ng = NOR(A, TE_B)
XN2 ng A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN3 ng TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 ng A nor1 VDD sg13_lv_pmos w=0.90u l=0.13u
XP3 nor1 TE_B VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* pg = NAND(A, te)
XN4 pg te nand1 VSS sg13_lv_nmos w=0.45u l=0.13u
XN5 nand1 A VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP4 pg te VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XP5 pg A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* output stage
XN6 Z ng VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN7 Z ng VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN8 Z ng VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN9 Z ng VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP6 Z pg VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP7 Z pg VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP8 Z pg VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP9 Z pg VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
