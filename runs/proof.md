# Tool proof

Made by `kadlocksizer proof --keep-going --workers 5`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -13.532 | -19.644 | -19.434 to -19.855 | 45.2 | 189.5 | 4 | miss |  |
| tt | above | +13.449 | +11.552 | +11.342 to +11.763 | 14.1 | 72.3 | 4 | pass |  |
| ss_1v62_125c | below | -10.251 | -13.469 | -13.316 to -13.622 | 31.4 | 151.9 | 4 | miss |  |
| ss_1v62_125c | above | +9.362 | +7.677 | +7.524 to +7.830 | 18.0 | 72.2 | 4 | pass |  |
| ff_1v98_m40c | below | -14.703 | -20.126 | -19.890 to -20.362 | 36.9 | 181.2 | 4 | miss |  |
| ff_1v98_m40c | above | +15.479 | +15.715 | +15.479 to +15.951 | 1.5 | 98.1 | 4 | pass |  |

Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted
centre must lie on the same side.

| Corner | Measured centre | Measured half-width | Predicted centre | Predicted half-width | Verdict |
|---|---|---|---|---|---|
| tt | -4.046 | 15.598 | -0.041 | 13.490 | pass |
| ss_1v62_125c | -2.896 | 10.573 | -0.444 | 9.807 | pass |
| ff_1v98_m40c | -2.206 | 17.921 | +0.388 | 15.091 | miss |
