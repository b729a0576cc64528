# CI time

`runs/ci_time.csv` is written by `kadlocksizer ci-time` from build/signoff/tripler/report.json at the end of every `.ci/run`, one row for each check of `signoff run signoff/tripler.toml`.

The committed copy comes from `bash .ci/run` on a clean clone of the commit that chose the three-phase front end (ab340ed), beside shared/ and with an empty HOME, on an 8-core machine with nothing else running. The whole run took 14 min 32 s of wall time, of which the pytest suite took 235 s. User time was not measured.

The faults check took 575 s. It runs the proof and the Q check of the tool's second ring clean, the doubled-Q and flipped-centre copies of that proof and the free-core copy of that Q check, each of which stops at its first miss, and the doubled-Q relation test. All four faults were caught. The budget of the architecture's Simulation time section counts the benches of the whole extracted block as well, which are not built, so the total against its 152 core-minutes is not measured yet (signoff/pending).
