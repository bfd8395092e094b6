# sarf_cgret_1 - latch-based integrated clock gate with a retention-control
# output, drive 1 (clock-gating module of the retention TSPC scheme).
# A static latch, transparent while CLK is low, holds GATE (L);
# GCLK = CLK & L; RETB = L drives the RETB inputs of the gated flops.
# Internal nodes: CLKB = !CLK, M and L = !M (latch storage), N5 = !(CLK & L).
# RETB has its own inverter from M (RETB = !M = L): its load and any coupling
# onto the RETB wire stay out of the latch loop.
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
# Metal1 bar of the latch node M between the latch drains (strap at x 2.66)
# and the poly contact (x 1.57..1.73) of the gates of the L and RETB
# inverters; erasing this stretch leaves both gates cut from the latch.
set cell(inner_cut) {metal1 2.05 1.87 2.45 2.03}
# Benches (benches/): the clock gate that drives the flops in benches 1, 2 and 6.
set cell(benches) {gate}
set cell(roles)   {clk CLK gate GATE gclk GCLK retb RETB}
# --- characterization (issue 4; read by scripts/characterize.tcl) ---
set cell(kind)   clockgate      ;# latch transparent while CLK is low: latch_posedge
set cell(enable) GATE
