# sarf_tspc_1 - plain true single-phase-clock D flip-flop (Yuan-Svensson, 11 T)
# Internal nodes: N1 pre-charge, N2 transfer, N3 retention (kept reachable for
# the retention variant, which adds a keeper loop on N3).
set cell(inputs)   {D CLK}
set cell(outputs)  {Q}
set cell(function) {Q = IQ; IQ <= D at posedge CLK}
set cell(clock)    {CLK}
set cell(nearest)  sg13g2_dfrbp_1
# D and CLK change in different steps; a capture is CLK 0 -> 1 between steps.
set cell(vectors) {
    {D 1 CLK 0}  {Q x}
    {D 1 CLK 1}  {Q 1}
    {D 1 CLK 0}  {Q 1}
    {D 0 CLK 0}  {Q 1}
    {D 0 CLK 1}  {Q 0}
    {D 1 CLK 1}  {Q 0}
    {D 1 CLK 0}  {Q 0}
    {D 1 CLK 1}  {Q 1}
    {D 0 CLK 1}  {Q 1}
    {D 0 CLK 0}  {Q 1}
    {D 1 CLK 0}  {Q 1}
    {D 0 CLK 0}  {Q 1}
    {D 0 CLK 1}  {Q 0}
    {D 1 CLK 1}  {Q 0}
    {D 0 CLK 1}  {Q 0}
}
set cell(swap_pair) {D CLK}
# Metal1 stretch of N3 between its drain stripe and the gate of the output
# inverter (track y 1.62-1.78); erasing it leaves the output inverter gate
# cut from the stage-3 drains.
set cell(inner_cut) {metal1 3.25 1.62 3.55 1.78}
# Benches (benches/): bench 1 must fail it (no retention loop), benches 2 and 4 measure it.
set cell(benches) {retention_control loss energy}
set cell(roles)   {d D clk CLK q Q}
set cell(nearest_roles) {d D clk CLK resetb RESET_B q Q qn Q_N}
# --- characterization (issue 4; read by scripts/characterize.tcl) ---
set cell(kind) flop
set cell(ff)   {IQ IQN clocked_on CLK next_state D}
