# Tool proof

Made by `kadlocksizer proof --workers 5 --keep-going`. Edges are distances from the free-running frequency f0, in percent.
Each measured edge is the midpoint of its final bracket. The limit on the error is 30%.
The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.

| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | below | -8.495 | -8.902 | -8.767 to -9.038 | 4.8 | 114.5 | 4 | pass |  |
| tt | above | +8.883 | +8.476 | +8.340 to +8.612 | 4.6 | 86.7 | 4 | pass |  |
| ss_1v62_125c | below | -3.625 | -4.402 | -4.356 to -4.447 | 21.4 | 526.7 | 5 | pass |  |
| ss_1v62_125c | above | +8.066 | +6.422 | +6.239 to +6.605 | 20.4 | 24.9 | 3 | pass |  |
| ff_1v98_m40c | below | -14.008 | -14.235 | -14.008 to -14.462 | 1.6 | 111.2 | 4 | pass |  |
| ff_1v98_m40c | above | +15.057 | +16.646 | +16.419 to +16.873 | 10.6 | 113.7 | 4 | pass |  |

Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted
centre must lie on the same side.

| Corner | Measured centre | Measured half-width | Predicted centre | Predicted half-width | Verdict |
|---|---|---|---|---|---|
| tt | -0.213 | 8.689 | +0.194 | 8.689 | within a tenth of the half-width |
| ss_1v62_125c | +1.010 | 5.412 | +2.221 | 5.846 | pass |
| ff_1v98_m40c | +1.206 | 15.440 | +0.525 | 14.532 | within a tenth of the half-width |
