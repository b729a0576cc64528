# Tool proof

Made by `kadlocksizer proof --keep-going --sizes tests/cases/variant_tripler.toml --netlist build/variant/ring.spice --work build/proof_variant --out runs/variant`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -9.144 | -8.676 | -8.520 to -8.832 | 5.1 | 109.2 | 4 | pass |  |
| tt | above | +10.842 | +10.061 | +9.905 to +10.217 | 7.2 | 72.1 | 4 | pass |  |
| ss_1v62_125c | below | -3.905 | -4.061 | -4.009 to -4.114 | 4.0 | 621.6 | 5 | pass |  |
| ss_1v62_125c | above | +9.463 | +7.165 | +6.957 to +7.374 | 24.3 | 17.1 | 3 | pass |  |
| ff_1v98_m40c | below | -13.655 | -13.907 | -13.655 to -14.158 | 1.8 | 148.4 | 4 | pass |  |
| ff_1v98_m40c | above | +18.567 | +16.805 | +16.553 to +17.057 | 9.5 | 59.9 | 4 | pass |  |

Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted
centre must lie on the same side.

| Corner | Measured centre | Measured half-width | Predicted centre | Predicted half-width | Verdict |
|---|---|---|---|---|---|
| tt | +0.693 | 9.369 | +0.849 | 9.993 | within a tenth of the half-width |
| ss_1v62_125c | +1.552 | 5.613 | +2.779 | 6.684 | pass |
| ff_1v98_m40c | +1.449 | 15.356 | +2.456 | 16.111 | within a tenth of the half-width |
