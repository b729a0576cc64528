# Tool proof

Made by `kadlocksizer proof --keep-going --targets tests/cases/variant_targets.toml --netlist build/variant/ring.spice --clipper-netlist build/variant/clipper.spice --stand-in --work build/proof_variant --out runs/variant`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -7.746 | -7.364 | -7.236 to -7.491 | 4.9 | 100.9 | 4 | pass |  |
| tt | above | +8.574 | +8.701 | +8.574 to +8.829 | 1.5 | 93.6 | 4 | pass |  |
| ss_1v62_125c | below | -2.872 | -3.091 | -3.047 to -3.134 | 7.6 | 3696.7 | 5 | pass |  |
| ss_1v62_125c | above | +8.292 | +7.071 | +6.896 to +7.245 | 14.7 | 28.5 | 3 | pass |  |
| ff_1v98_m40c | below | -13.121 | -13.748 | -13.539 to -13.957 | 4.8 | 113.8 | 4 | pass |  |
| ff_1v98_m40c | above | +13.641 | +14.687 | +14.477 to +14.896 | 7.7 | 111.3 | 4 | pass |  |

Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted
centre must lie on the same side.

| Corner | Measured centre | Measured half-width | Predicted centre | Predicted half-width | Verdict |
|---|---|---|---|---|---|
| tt | +0.669 | 8.033 | +0.414 | 8.160 | within a tenth of the half-width |
| ss_1v62_125c | +1.990 | 5.081 | +2.710 | 5.582 | pass |
| ff_1v98_m40c | +0.469 | 14.217 | +0.260 | 13.381 | within a tenth of the half-width |
