# SARF tri-state routing buffer, drive 4: Z = A while TE_B = 0, high impedance while TE_B = 1.
# TE = !TE_B; the output PMOS gate is NAND(A, TE), the output NMOS gate NOR(A, TE_B),
# so the output devices are single (4 fingers each, n 4 x 0.74u, p 4 x 1.12u).
set cell(inputs)   {A TE_B}
set cell(outputs)  {Z}
set cell(function) {Z = A}
set cell(clock)    {}
set cell(nearest)  sg13g2_ebufn_4
# 'z' = high impedance (the vector test holds Z near VDD/2 with 100 kohm).
set cell(vectors) {
    {A 0 TE_B 0}  {Z 0}
    {A 1 TE_B 0}  {Z 1}
    {A 0 TE_B 0}  {Z 0}
    {A 1 TE_B 0}  {Z 1}
    {A 1 TE_B 1}  {Z z}
    {A 0 TE_B 1}  {Z z}
    {A 1 TE_B 1}  {Z z}
    {A 1 TE_B 0}  {Z 1}
    {A 0 TE_B 0}  {Z 0}
    {A 0 TE_B 1}  {Z z}
    {A 0 TE_B 0}  {Z 0}
}
set cell(swap_pair) {A TE_B}
# Metal1 run of PG (the NAND output) between its drain column and the poly
# pad of the output PMOS gates; erasing it leaves the output PMOS gates cut
# from the NAND drains.
set cell(inner_cut) {metal1 3.15 1.84 3.40 2.04}
# --- characterization (doc/characterization.md) ---
set cell(kind) tristate
set cell(three_state) {Z TE_B}
