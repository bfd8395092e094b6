* sarf_cgret_1 - latch-based integrated clock gate with a retention-control output
* (clock-gating module of the retention TSPC scheme: RETB is the latched enable,
* it enables the retention loop of the gated flops while their clock is parked).
* A static latch, transparent while CLK is low, holds GATE (L = latched GATE):
*   GCLK = CLK & L (drive 1), RETB = L (drive 1, fans out to the flops' RETB pins)
* Internal nodes: CLKB = !CLK, M and L (latch storage nodes, L = !M), N5 = !(CLK & L).
* RETB has its own inverter from M, so the load on the RETB wire stays out of
* the latch loop (L drives only the feedback and the NAND).
.subckt sarf_cgret_1 CLK GATE GCLK RETB VDD VSS
* clock inverter
XP1 CLKB CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* latch input stage: M = !GATE while CLK is low (tri-state inverter)
XP2 a GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XP3 M CLK a VDD sg13_lv_pmos w=0.64u l=0.13u
XN2 c GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN3 M CLKB c VSS sg13_lv_nmos w=0.5u l=0.13u
* latch feedback: M = !L while CLK is high (tri-state inverter)
XP4 b L VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XP5 M CLKB b VDD sg13_lv_pmos w=0.64u l=0.13u
XN4 d L VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN5 M CLK d VSS sg13_lv_nmos w=0.5u l=0.13u
* forward inverter of the latch: L = !M (internal)
XP6 L M VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN6 L M VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* RETB output inverter: RETB = !M = L (drive 1, fans out to the flops' RETB pins)
XP11 RETB M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN11 RETB M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* N5 = NAND(CLK, L)
XP7 N5 CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP8 N5 L VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN7 N5 CLK e VSS sg13_lv_nmos w=0.64u l=0.13u
XN8 e L VSS VSS sg13_lv_nmos w=0.64u l=0.13u
* output inverter: GCLK = CLK & L (drive 1)
XP9 GCLK N5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN9 GCLK N5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
