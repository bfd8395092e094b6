# sarf_cgret_2 - latch-based integrated clock gate with a retention-control
# output, drive 2 on GCLK (clock-gating module of the retention TSPC scheme).
# A static latch, transparent while CLK is low, holds GATE (L);
# GCLK = CLK & L; RETB = L drives the RETB inputs of the gated flops.
# Internal nodes: CLKB = !CLK, M = !L (latch storage), N5 = !(CLK & L).
set cell(inputs)   {CLK GATE}
set cell(outputs)  {GCLK RETB}
set cell(function) {GCLK = CLK & IQ; RETB = IQ; IQ = GATE while !CLK (latch)}
set cell(clock)    {CLK}
set cell(nearest)  sg13g2_slgcp_1
# CLK and GATE change in different steps.
set cell(vectors) {
    {CLK 0 GATE 0}  {GCLK 0 RETB 0}
    {CLK 0 GATE 1}  {GCLK 0 RETB 1}
    {CLK 1 GATE 1}  {GCLK 1 RETB 1}
    {CLK 1 GATE 0}  {GCLK 1 RETB 1}
    {CLK 0 GATE 0}  {GCLK 0 RETB 0}
    {CLK 1 GATE 0}  {GCLK 0 RETB 0}
    {CLK 1 GATE 1}  {GCLK 0 RETB 0}
    {CLK 0 GATE 1}  {GCLK 0 RETB 1}
    {CLK 0 GATE 0}  {GCLK 0 RETB 0}
    {CLK 0 GATE 1}  {GCLK 0 RETB 1}
    {CLK 1 GATE 1}  {GCLK 1 RETB 1}
    {CLK 0 GATE 1}  {GCLK 0 RETB 1}
    {CLK 1 GATE 1}  {GCLK 1 RETB 1}
    {CLK 1 GATE 0}  {GCLK 1 RETB 1}
    {CLK 1 GATE 1}  {GCLK 1 RETB 1}
    {CLK 1 GATE 0}  {GCLK 1 RETB 1}
    {CLK 0 GATE 0}  {GCLK 0 RETB 0}
    {CLK 0 GATE 0}  {GCLK 0 RETB 0}
    {CLK 1 GATE 0}  {GCLK 0 RETB 0}
    {CLK 1 GATE 1}  {GCLK 0 RETB 0}
    {CLK 1 GATE 0}  {GCLK 0 RETB 0}
    {CLK 0 GATE 0}  {GCLK 0 RETB 0}
}
set cell(swap_pair) {CLK GATE}
# Metal1 bar of the latch node M between the latch drains (strap at x 2.18)
# and the gate contact of the RETB inverter (x 0.60); erasing this stretch
# leaves that inverter's gate cut from the latch.
set cell(inner_cut) {metal1 0.95 1.87 1.25 2.03}
# --- characterization (issue 4; read by scripts/characterize.tcl) ---
set cell(kind)   clockgate      ;# latch transparent while CLK is low: latch_posedge
set cell(enable) GATE
