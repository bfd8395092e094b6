* sarf_tgmux4_1 - transmission-gate 4:1 routing mux with restoring output
* X = A[{S1,S0}].  S0N = ~S0 and S1N = ~S1 (config bit Q/QN), no select
* inverters in the cell.  Level 1 (S0/S0N): A0/A1 -> M01, A2/A3 -> M23;
* level 2 (S1/S1N): M01/M23 -> M; M -> MB -> X restores the level.
.subckt sarf_tgmux4_1 A0 A1 A2 A3 S0 S0N S1 S1N X VDD VSS
* level 1, A0/A1 -> M01 (A0 when S0=0, A1 when S0=1)
XN1 A0 S0N M01 VSS sg13_lv_nmos w=0.44u l=0.13u
XP1 A0 S0 M01 VDD sg13_lv_pmos w=0.60u l=0.13u
XN2 M01 S0 A1 VSS sg13_lv_nmos w=0.44u l=0.13u
XP2 M01 S0N A1 VDD sg13_lv_pmos w=0.60u l=0.13u
* level 1, A2/A3 -> M23 (A2 when S0=0, A3 when S0=1)
XN3 M23 S0N A2 VSS sg13_lv_nmos w=0.44u l=0.13u
XP3 M23 S0 A2 VDD sg13_lv_pmos w=0.60u l=0.13u
XN4 A3 S0 M23 VSS sg13_lv_nmos w=0.44u l=0.13u
XP4 A3 S0N M23 VDD sg13_lv_pmos w=0.60u l=0.13u
* level 2, M01/M23 -> M (M01 when S1=0, M23 when S1=1)
XN5 M S1N M01 VSS sg13_lv_nmos w=0.44u l=0.13u
XP5 M S1 M01 VDD sg13_lv_pmos w=0.60u l=0.13u
XN6 M23 S1 M VSS sg13_lv_nmos w=0.44u l=0.13u
XP6 M23 S1N M VDD sg13_lv_pmos w=0.60u l=0.13u
* restoring output: M -> MB -> X (second stage drive 1)
XN7 MB M VSS VSS sg13_lv_nmos w=0.44u l=0.13u
XP7 MB M VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN8 X MB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP8 X MB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
