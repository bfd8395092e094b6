# Characterizer CPU, before and after issue 11

CPU seconds (user + system, `/usr/bin/time`) of `scripts/characterize.tcl`
for all 11 cells at one corner, the committed characterizer of before issue
11 (main at 8dbbb04) and the new one (alter, load charge, the constraint
searches at reltol 3e-5, pin capacitance and passive power at 1e-7), all
six started within three minutes, each on one core, on the shared
8-core development machine (load average 15 to 25 from other simulations,
so both are slowed alike). Both read the same extracted netlists. The
before runs reproduced the committed Liberty files byte for byte. Measured
at 6b8b826; the commit after it (the push-out against |d0|) changes 22
points of the fast corner and not the cost.

| corner | before (s) | new (s) | new / before |
|---|---|---|---|
| typ_1p20V_25C | 785 | 967 | 1.23 |
| slow_1p08V_125C | 791 | 931 | 1.18 |
| fast_1p32V_m40C | 844 | 1087 | 1.29 |

Where it goes: the sweeps cost a quarter less (alter instead of alterparam
and reset); the constraint searches take 6 to 8 runs a point where the
bisection took 8, but each run at reltol 3e-5 costs about 1.35 times one at
1e-3, and 1e-4 left entries 7 ps off the converged reference
(doc/characterization.md). The target of issue 11 (at most 0.6) is not
met: it stays in the unmet list.
