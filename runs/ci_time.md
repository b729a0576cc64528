# CI time

`runs/ci_time.csv` is written by `kadlocksizer ci-time` from build/signoff/tripler/report.json at the end of every `.ci/run`, one row for each check of `signoff run signoff/tripler.toml`.

The committed copy comes from `bash .ci/run` on a clean clone of the commit that chose the three-phase front end (ab340ed), beside shared/ and with an empty HOME, on an 8-core machine with nothing else running. The whole run took 14 min 32 s of wall time, of which the pytest suite took 235 s. User time was not measured.

The faults check took 575 s. It runs the proof and the Q check of the tool's second ring clean, the doubled-Q and flipped-centre copies of that proof and the free-core copy of that Q check, each of which stops at its first miss, and the doubled-Q relation test. All four faults were caught. The budget of the architecture's Simulation time section counts the benches of the whole extracted block as well, which are not built, so the total against its 152 core-minutes is not measured yet (signoff/pending).

## Simulation speed of the front end

Finding R28 counts the front end in the simulation-time budget. `make sim-time` (`kadlocksizer sim-time`) writes the tool's locked deck at tt, the schematic ring locked at f0 through the reference buffer and the six injectors at the corner's own reference, with a transient of 100 ns at the benches' step (5 ps, largest step 10 ps), runs it with one thread and reads the ngspice process's CPU time. It runs the same deck for 1 ns as well, and the difference is the cost per nanosecond without the model load.

| Run | Simulated ns | CPU s | CPU s per ns |
|---|---|---|---|
| Locked ring with the front end, tt | 100 | 48.6 | 0.486 |
| Without the model load (100 ns less 1 ns) | 99 | 45.7 | 0.461 |

The run was made on the design's schematics at this commit, on an 8-core machine with six other ngspice runs going, which raises CPU time a little. The budget's 0.6 s/ns is for the whole extracted block, so the schematic front end with the ring already takes 0.46 of it, before the DAC, the output buffer and extraction. The pending row `kadlocksizer:budget:sim_speed` carries this.
