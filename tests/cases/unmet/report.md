# A report (fixture of tests/cases/unmet/spec.tcl)

| check | result | s |
|---|---|---|
| route | PASS 0 router violations | 10 |
| drc | FAIL 3 items | 10 |

| corner | ring | ratio |
|---|---|---|
| typ | hop | 0.70 |
| slow | hop | 0.71 |
| typ | chain | 1.20 |
| slow | chain | 1.19 |

## rates

| corner | MHz |
|---|---|
| typ | 1087 (loses bits at 1117) |
| slow | slow: ngspice stopped short |

## other

| corner | MHz |
|---|---|
| typ | none measured |

- typ at 256 MHz: PASS every bit intact
- slow at 165 MHz: FAIL 2 bits wrong
