# Tool proof

Made by `kadlocksizer proof --workers 3 --keep-going`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -6.868 | -7.404 | -7.297 to -7.511 | 7.8 | 115.4 | 4 | pass |  |
| tt | above | +6.852 | +6.959 | +6.852 to +7.066 | 1.6 | 103.4 | 4 | pass |  |
| ss_1v62_125c | below | -2.702 | -3.502 | -3.464 to -3.540 | 29.6 | 1230.2 | 5 | pass |  |
| ss_1v62_125c | above | +7.053 | +5.986 | +5.833 to +6.138 | 15.1 | 29.7 | 3 | pass |  |
| ff_1v98_m40c | below | -12.408 | -12.582 | -12.408 to -12.757 | 1.4 | 84.4 | 4 | pass |  |
| ff_1v98_m40c | above | +9.931 | +12.898 | +12.724 to +13.073 | 29.9 | 196.7 | 4 | pass |  |

Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted
centre must lie on the same side.

| Corner | Measured centre | Measured half-width | Predicted centre | Predicted half-width | Verdict |
|---|---|---|---|---|---|
| tt | -0.223 | 7.182 | -0.008 | 6.860 | within a tenth of the half-width |
| ss_1v62_125c | +1.242 | 4.744 | +2.175 | 4.877 | pass |
| ff_1v98_m40c | +0.158 | 12.740 | -1.238 | 11.170 | within a tenth of the half-width |
