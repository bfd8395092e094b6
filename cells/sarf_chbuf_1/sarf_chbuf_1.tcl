# SARF chain buffer (config shift chain, data and clock): X = A, drive 1
set cell(inputs)   {A}
set cell(outputs)  {X}
set cell(function) {X = A}
set cell(clock)    {}
set cell(nearest)  sg13g2_buf_1
set cell(vectors) {
    {A 0}  {X 0}
    {A 1}  {X 1}
    {A 0}  {X 0}
    {A 1}  {X 1}
}
set cell(swap_pair) {}
# metal1 strap from the first stage's drain column to the output gate's
# contact; erasing it splits the inner node (first-stage drains vs output gates)
set cell(inner_cut) {metal1 0.80 1.31 1.30 1.57}
# --- characterization (issue 4; read by scripts/characterize.tcl) ---
set cell(kind) comb
