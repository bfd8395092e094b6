# The kit's corner names -> {ngspice model section, supply (V), temperature (C)}.
# Adding a corner is adding a line.
set corners {
    typ_1p20V_25C   {mos_tt 1.20 25}
    slow_1p08V_125C {mos_ss 1.08 125}
    fast_1p32V_m40C {mos_ff 1.32 -40}
}
