# Tool proof

Made by `kadlocksizer proof --workers 6`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -4.089 |  |  |  |  | 1 | unfinished | still locked at -17.126%, the end of the sweep |
| tt | above | +2.429 | +7.777 | +7.726 to +7.827 | 220.1 | 872.2 | 4 | miss |  |
| ss_1v62_125c | below | -0.160 | -10.874 | -10.871 to -10.876 | 6691.6 | 954.0 | 8 | miss |  |
| ss_1v62_125c | above | +5.573 | +6.917 | +6.827 to +7.007 | 24.1 | 67.1 | 3 | pass |  |
| ff_1v98_m40c | below | -7.337 |  |  |  |  | 1 | unfinished | still locked at -29.688%, the end of the sweep |
| ff_1v98_m40c | above | +3.838 | +9.339 | +9.251 to +9.426 | 143.3 | 794.0 | 4 | miss |  |
