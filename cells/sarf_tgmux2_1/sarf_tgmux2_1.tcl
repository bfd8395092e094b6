# SARF transmission-gate 2:1 routing mux (eFPGA), restoring output, drive 1:
# X = S ? A1 : A0.  S and SN are the complementary outputs (Q, QN) of a
# configuration bit, so only complementary S/SN vectors are meaningful.
set cell(inputs)   {A0 A1 S SN}
set cell(outputs)  {X}
set cell(function) {X = (S & A1) | (!S & A0)}
set cell(clock)    {}
set cell(nearest)  sg13g2_mux2_1
set cell(vectors) {
    {A0 0 A1 0 S 0 SN 1}  {X 0}
    {A0 1 A1 0 S 0 SN 1}  {X 1}
    {A0 0 A1 1 S 0 SN 1}  {X 0}
    {A0 1 A1 1 S 0 SN 1}  {X 1}
    {A0 0 A1 0 S 1 SN 0}  {X 0}
    {A0 1 A1 0 S 1 SN 0}  {X 0}
    {A0 0 A1 1 S 1 SN 0}  {X 1}
    {A0 1 A1 1 S 1 SN 0}  {X 1}
    {A0 1 A1 0 S 0 SN 1}  {X 1}
    {A0 0 A1 1 S 0 SN 1}  {X 0}
}
set cell(swap_pair) {A0 A1}
# metal1 strap from the MB drain column (x 2.48-2.64) to the output gate's
# poly contact (x 3.13-3.29); erasing this piece splits MB (first-stage
# drains vs output-stage gates)
set cell(inner_cut) {metal1 2.70 1.32 2.95 1.58}
# --- characterization (issue 4; read by scripts/characterize.tcl) ---
set cell(kind)       comb
set cell(complement) {SN S}   ;# benches drive SN as !S
