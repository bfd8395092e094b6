# sarf_tspcret_1 - TSPC D flip-flop with retention mode (19 T): the 11-T
# Yuan-Svensson TSPC plus a two-inverter loop on the retention node N3
# (inverter N3 -> N3B, tri-state inverter N3B -> N3 enabled while RETB = 0,
# RET = !RETB made inside).  RETB = 1: clock running, loop off (no contention
# on the N3 write).  RETB = 0: clock parked low, loop on, N3 held statically.
# Internal nodes: N1 pre-charge, N2 transfer, N3 retention, N3B, RET.
set cell(inputs)   {D CLK RETB}
set cell(outputs)  {Q}
set cell(function) {Q = IQ; IQ <= D at posedge CLK}
set cell(clock)    {CLK}
set cell(nearest)  sg13g2_dfrbp_1
# D, CLK and RETB each change in a step of their own; D and RETB change only
# while CLK is low; a capture is CLK 0 -> 1 between steps.
set cell(vectors) {
    {D 0 CLK 0 RETB 1}  {Q x}
    {D 0 CLK 1 RETB 1}  {Q 0}
    {D 0 CLK 0 RETB 1}  {Q 0}
    {D 1 CLK 0 RETB 1}  {Q 0}
    {D 1 CLK 1 RETB 1}  {Q 1}
    {D 1 CLK 0 RETB 1}  {Q 1}
    {D 0 CLK 0 RETB 1}  {Q 1}
    {D 0 CLK 1 RETB 1}  {Q 0}
    {D 0 CLK 0 RETB 1}  {Q 0}
    {D 0 CLK 0 RETB 0}  {Q 0}
    {D 1 CLK 0 RETB 0}  {Q 0}
    {D 1 CLK 0 RETB 0}  {Q 0}
    {D 1 CLK 0 RETB 1}  {Q 0}
    {D 1 CLK 1 RETB 1}  {Q 1}
    {D 1 CLK 0 RETB 1}  {Q 1}
    {D 1 CLK 0 RETB 0}  {Q 1}
    {D 0 CLK 0 RETB 0}  {Q 1}
    {D 0 CLK 0 RETB 0}  {Q 1}
    {D 0 CLK 0 RETB 1}  {Q 1}
    {D 0 CLK 1 RETB 1}  {Q 0}
    {D 0 CLK 0 RETB 1}  {Q 0}
    {D 1 CLK 0 RETB 1}  {Q 0}
    {D 1 CLK 1 RETB 1}  {Q 1}
}
set cell(swap_pair) {D CLK}
# Metal1 bar of N3 (track y 1.60-1.76) between the stage-3/tri-state drain
# wall (x 2.74-3.31) and the poly contact of the N3 gates (x 5.78); erasing
# this stretch leaves the output inverter and the loop inverter cut from N3.
set cell(inner_cut) {metal1 4.30 1.60 4.45 1.76}
# Benches (benches/): bench 1 and 6 must pass it, benches 2 and 4 measure it,
# planted fault 1 is made from it.
set cell(benches) {retention loss energy planted}
set cell(roles)   {d D clk CLK retb RETB q Q}
set cell(nearest_roles) {d D clk CLK resetb RESET_B q Q qn Q_N}
# Planted fault 1: the poly column (x 3.62-3.75) that carries N3B from its two
# poly contacts (y 1.26-1.42 and 1.94-2.10) to the gates of the tri-state
# feedback inverter (nmos below y 0.78, pmos above y 3.00); erasing it between
# the devices leaves both gates floating, cut from N3B.
set cell(planted_cut) {poly 3.62 0.78 3.75 3.00}
# --- characterization (issue 4; read by scripts/characterize.tcl) ---
set cell(kind)   flop
set cell(ff)     {IQ IQN clocked_on CLK next_state D}
set cell(rest)   {RETB 1}       ;# clock running: loop off
set cell(checks) {{RETB 1}}     ;# capture needs RETB = 1: setup/hold of RETB to CLK
