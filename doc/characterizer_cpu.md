# Characterizer CPU, before and after issue 11

CPU seconds (user + system, `/usr/bin/time`) of `scripts/characterize.tcl`
for all 11 cells at one corner: the committed characterizer of before issue
11 (main at 8dbbb04, with its own cell descriptions) and the new one (alter,
load charge, every constraint point's runs restarted from its prefix's end
state, the constraint searches at reltol 1e-5, pin capacitance and passive
power at 1e-7). All six were started together, each on one core, on the
8-core development machine with nothing else running; both read the same
extracted netlists. The before runs reproduced their committed Liberty
files byte for byte; the new runs are the committed `lib/` files. Measured
at the commit that adds this table.

| corner | before (s) | new (s) | new / before |
|---|---|---|---|
| typ_1p20V_25C | 1590 | 1754 | 1.10 |
| slow_1p08V_125C | 1670 | 1717 | 1.03 |
| fast_1p32V_m40C | 1749 | 1939 | 1.11 |

(Six runs on eight hardware threads: each run's CPU seconds are about 1.6
times those of a run alone; the ratio is what compares.)

Where it goes: the sweeps cost a quarter less than before (alter instead of
alterparam and reset). A constraint point takes about 7 runs where the
bisection took 8, but each run at reltol 1e-5 costs about 1.6 times one at
1e-3 (measured on the same runs: 3e-5 was 1.35 times, and left 27 / 47
entries at typ / slow past 5 ps of the converged reference, against 9 / 18
at 1e-5). The restart from the prefix's end state (doc/characterization.md)
simulates 40-58 % fewer time points per run, but each restart costs an
`alterparam` of every node's voltage and a `reset` (about 55 ms a point),
and the prefix itself runs once a point. At typ and reltol 3e-5 the
constraint searches took 612 s with the restart (one of four runs side by
side) against 701 s without it (a run alone); scaled by the sweeps' own
slowdown between the two (412 s against 362 s) that is about 0.77.

The target of issue 11 (at most 0.6) is not met: the accuracy the reference
check asks of the constraints costs more per run than the searches save,
and the target stays in the unmet list.
