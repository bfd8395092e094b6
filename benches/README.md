# Benches (issue 5)

tclsh drivers that run ngspice on the extracted (C+R) netlists
`build/<cell>/<cell>_pex.spice`, with the kit's models and, for the
instruments and the reference flop, the kit's cell netlists. Corners come
from `scripts/corners.tcl`. No bench names a SARF cell: which cells a bench
covers, and how their pins map to the bench's roles, is in the description
`cells/<name>/<name>.tcl`:

    set cell(benches) {retention loss energy planted}   ;# see below
    set cell(roles)   {d D clk CLK retb RETB resetb RESET_B q Q qn QN}
    set cell(nearest_roles) {d D clk CLK resetb RESET_B q Q qn Q_N} ;# pins of cell(nearest), for bench 4
    set cell(planted_cut) {poly x1 y1 x2 y2}            ;# planted fault 1 (um)

| bench word | meaning |
|---|---|
| `gate` | the clock gate that drives the flops (roles clk gate gclk retb); the first one listed is used |
| `retention` | bench 1 (retention with RETB, 10,000 cycles) and bench 6 must PASS it (make test) |
| `retention_control` | a flop without a loop: bench 1 must FAIL it at one corner at least (make test) |
| `loss` | bench 2 (retention-loss time with RETB high), figures only |
| `energy` | bench 4 (energy, leakage, clock-to-Q, minimum D-to-Q vs cell(nearest)), figures only |
| `planted` | planted fault 1 is made from it: cell(planted_cut) erased, re-extracted, bench 1 must FAIL it (make test) |

| script | bench |
|---|---|
| `fo4.tcl` | 3: FO4 of sg13g2_inv_1 loaded by four inv_1; the nominal cycle is 50 FO4 |
| `retention.tcl` | 1 |
| `control.tcl` | negative control of 1 (flops without a loop) |
| `planted.tcl` | 5: planted fault 1 (build the damaged copy; run 1 on it) |
| `loss.tcl` | 2 |
| `energy.tcl` | 4 |
| `entry.tcl` | 6: `limits` (the clock gate's limits by bisection, loaded by the flop; once per flop and corner), then `check` at the limits + 0.1 FO4 (must PASS) and - 0.1 FO4 (its negative control, must FAIL) |
| `report.tcl` | reports/retention.md and reports/energy.md from the figures |

`make test` runs 1, 5, 6 and the negative controls at the corners of
BENCH_TEST_CORNERS (typ and slow); `make report` runs them at every corner
of BENCH_CORNERS (fast too), adds 2 and 4 and writes the reports
(`make report-benches`: the bench reports alone, without the structures).
Each bench states its method in its header comment.
