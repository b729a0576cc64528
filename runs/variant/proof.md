# Tool proof

Made by `kadlocksizer proof --sizes tests/cases/variant_tripler.toml --netlist build/variant/ring.spice --work build/proof_variant --out runs/variant`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -2.673 |  |  |  |  | 1 | unfinished | still locked at -12.576%, the end of the sweep |
| tt | above | +3.421 | +5.945 | +5.897 to +5.992 | 73.7 | 213.2 | 4 | miss |  |
| ss_1v62_125c | below | +0.559 | -8.996 | -8.987 to -9.005 | 1710.7 | 635.0 | 6 | miss |  |
| ss_1v62_125c | above | +5.051 | +5.963 | +5.893 to +6.033 | 18.1 | 51.8 | 3 | pass |  |
| ff_1v98_m40c | below | -4.009 |  |  |  |  | 1 | unfinished | still locked at -30.322%, the end of the sweep |
| ff_1v98_m40c | above | +9.148 | +13.876 | +13.670 to +14.081 | 51.7 | 136.9 | 3 | miss |  |
