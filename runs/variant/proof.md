# Tool proof

Made by `kadlocksizer proof --keep-going --targets tests/cases/variant_targets.toml --netlist build/variant/ring.spice --clipper-netlist build/variant/clipper.spice --work build/proof_variant --out runs/variant`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -7.629 | -7.496 | -7.362 to -7.629 | 1.7 | 122.4 | 4 | pass |  |
| tt | above | +9.404 | +10.070 | +9.937 to +10.203 | 7.1 | 95.7 | 4 | pass |  |
| ss_1v62_125c | below | -3.027 | -3.247 | -3.203 to -3.292 | 7.3 | 1526.9 | 5 | pass |  |
| ss_1v62_125c | above | +8.281 | +7.398 | +7.221 to +7.575 | 10.7 | 35.6 | 3 | pass |  |
| ff_1v98_m40c | below | -11.092 | -12.164 | -11.949 to -12.378 | 9.7 | 187.1 | 4 | pass |  |
| ff_1v98_m40c | above | +16.331 | +16.546 | +16.331 to +16.760 | 1.3 | 74.6 | 4 | pass |  |

Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted
centre must lie on the same side.

| Corner | Measured centre | Measured half-width | Predicted centre | Predicted half-width | Verdict |
|---|---|---|---|---|---|
| tt | +1.287 | 8.783 | +0.888 | 8.516 | pass |
| ss_1v62_125c | +2.075 | 5.323 | +2.627 | 5.654 | pass |
| ff_1v98_m40c | +2.191 | 14.355 | +2.619 | 13.712 | pass |
