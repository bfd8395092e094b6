# sarf_tspcretr_1 : retention TSPC flop with asynchronous active-low reset.
# 4-stage TSPC (N1, N2, N3, Q) plus a keeper loop on N3 (N3 -> N3B -> tri-state
# inverter back onto N3) that is on only while RETB = 0 (clock parked low), and a
# reset: PMOS (RESET_B) pulls N3 high, one NMOS (RESET_B) at the shared foot of the
# stage-3 and keeper pull-downs cuts both, so Q = 0 without contention.
set cell(inputs)   {D CLK RETB RESET_B}
set cell(outputs)  {Q}
set cell(function) {Q = IQ ; ff (IQ,IQN) {next_state : "D" ; clocked_on : "CLK" ; clear : "!RESET_B"}}
set cell(clock)    {CLK}
set cell(nearest)  sg13g2_dfrbp_1
# Conventions: CLK changes in its own step; D changes only while CLK = 0;
# RESET_B and RETB change only while CLK = 0.
set cell(vectors) {
    {D 0 CLK 0 RETB 1 RESET_B 0}  {Q 0}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 1 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 0 CLK 1 RETB 1 RESET_B 1}  {Q 0}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 0 CLK 1 RETB 1 RESET_B 1}  {Q 0}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 1 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 1 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 1 RESET_B 0}  {Q 0}
    {D 1 CLK 1 RETB 1 RESET_B 0}  {Q 0}
    {D 1 CLK 0 RETB 1 RESET_B 0}  {Q 0}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 1 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 0 CLK 1 RETB 1 RESET_B 1}  {Q 0}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 0 CLK 0 RETB 0 RESET_B 1}  {Q 0}
    {D 1 CLK 0 RETB 0 RESET_B 1}  {Q 0}
    {D 1 CLK 0 RETB 0 RESET_B 1}  {Q 0}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 1 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 0 RESET_B 1}  {Q 1}
    {D 0 CLK 0 RETB 0 RESET_B 1}  {Q 1}
    {D 0 CLK 0 RETB 0 RESET_B 1}  {Q 1}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 0 CLK 1 RETB 1 RESET_B 1}  {Q 0}
    {D 0 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 1 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 0 RESET_B 1}  {Q 1}
    {D 1 CLK 0 RETB 0 RESET_B 0}  {Q 0}
    {D 1 CLK 0 RETB 0 RESET_B 1}  {Q 0}
    {D 1 CLK 0 RETB 1 RESET_B 1}  {Q 0}
    {D 1 CLK 1 RETB 1 RESET_B 1}  {Q 1}
}
# Negative controls (test-time damage on copies):
set cell(swap_pair) {D CLK}
# N2 Metal1 track from the N2 strap (stage-2 output) to the stage-3 N2 gate contact:
# erasing it leaves the stage-3 N2 gate floating, apart from the N2 drains.
set cell(inner_cut) {metal1 1.80 1.81 2.20 1.97}
# --- characterization (issue 4; read by scripts/characterize.tcl) ---
set cell(kind)   flop
set cell(ff)     {IQ IQN clocked_on CLK next_state D clear !RESET_B}
set cell(rest)   {RETB 1}       ;# clock running: loop off
set cell(checks) {{RETB 1}}     ;# capture needs RETB = 1: setup/hold of RETB to CLK
set cell(removal) falling       ;# releasing RESET_B while CLK is high lets D through: removal to the falling CLK
# Benches (benches/): bench 1 and 6 must pass it (RESET_B held high).
set cell(benches) {retention}
set cell(roles)   {d D clk CLK retb RETB resetb RESET_B q Q}
