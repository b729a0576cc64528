# Cases from the second review of the plan

## Case 1, ring frequency at a fixed core current

Made by `make schematics`, then `.venv/bin/python benches/ring_drift.py`. The ring's schematic with the clipper at rest on its stage-1 nodes, 205 uA of core current, tt, sizes of design/tripler.toml in the same commit as this note. Each cell gives f0 and its distance from 1.8 V and 27 C.

| Supply (V) | -40 C | 27 C | 125 C |
|---|---|---|---|
| 1.62 | 1.0961 GHz (-8.5%) | 1.1983 GHz (+0.0%) | 1.2797 GHz (+6.8%) |
| 1.80 | 1.0957 GHz (-8.6%) | 1.1982 GHz (+0.0%) | 1.2888 GHz (+7.6%) |
| 1.98 | 1.0974 GHz (-8.4%) | 1.1991 GHz (+0.1%) | 1.2977 GHz (+8.3%) |

## Case 3, drift read by the lock test just past an edge

Made by `.venv/bin/python benches/adler_drift.py`. Adler's equation alone, for a ring whose lock edge is 2.9% of 1.2 GHz. The drift is the range of the phase sampled once per reference period over the measured periods, after a phase-continuous step.

| Case | Edge | From | Step | Drift (degrees) |
|---|---|---|---|---|
| lock bench plan, 10 settling and 8 measured periods | 2.90% | 2.50% | 3.000% | 9.0 |
| proof, 12 settling and 16 measured periods | 2.90% | 2.50% | 3.000% | 22.6 |
| proof, 3% past the edge | 2.90% | 2.50% | 2.987% | 17.6 |
| proof, locked at 97% of the edge | 2.90% | 2.61% | 2.813% | 1.6 |
| proof, locked at 99% of the edge | 2.90% | 2.76% | 2.871% | 2.2 |
