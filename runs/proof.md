# Tool proof

Made by `kadlocksizer proof --workers 5 --keep-going`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -7.224 | -8.036 | -7.920 to -8.152 | 11.2 | 128.6 | 4 | pass |  |
| tt | above | +7.613 | +7.960 | +7.844 to +8.076 | 4.6 | 103.9 | 4 | pass |  |
| ss_1v62_125c | below | -2.904 | -3.793 | -3.754 to -3.831 | 30.6 | 780.8 | 5 | miss |  |
| ss_1v62_125c | above | +6.989 | +6.216 | +6.062 to +6.371 | 11.1 | 37.7 | 3 | pass |  |
| ff_1v98_m40c | below | -11.965 | -12.943 | -12.747 to -13.139 | 8.2 | 126.9 | 4 | pass |  |
| ff_1v98_m40c | above | +13.078 | +15.622 | +15.426 to +15.817 | 19.4 | 129.1 | 4 | pass |  |

Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted
centre must lie on the same side.

| Corner | Measured centre | Measured half-width | Predicted centre | Predicted half-width | Verdict |
|---|---|---|---|---|---|
| tt | -0.038 | 7.998 | +0.194 | 7.418 | within a tenth of the half-width |
| ss_1v62_125c | +1.212 | 5.005 | +2.043 | 4.947 | pass |
| ff_1v98_m40c | +1.339 | 14.282 | +0.557 | 12.522 | within a tenth of the half-width |
