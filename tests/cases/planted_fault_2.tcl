# Planted fault 2: a copy of sarf_tgmux4_1 with S0 and S1 exchanged in the
# layout labels.  Both the gate-level vector test and LVS must fail it.
set case(cell)   sarf_tgmux4_1
set case(damage) swap
set case(pins)   {S0 S1}
set case(must_catch) {lvs vectors_v}
