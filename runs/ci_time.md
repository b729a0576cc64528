# CI time

`runs/ci_time.csv` is written by `kadlocksizer ci-time` from build/signoff/tripler/report.json at the end of every `.ci/run`, one row for each check of `signoff run signoff/tripler.toml`.

The committed copy comes from `bash .ci/run` on a clean clone of the commit that drew and ran the three-phase front end, beside shared/ and with an empty HOME, on an 8-core machine with nothing else running. The whole run took 12 min 20 s of wall time and 44.6 core-minutes of user time, of which the pytest suite took 133 s.

The faults check took 545 s. It runs the clean proof and the clean Q check, the doubled-Q, flipped-centre and free-core copies, each of which stops at its first miss, and the doubled-Q relation test. All four faults were caught. The budget of the architecture's Simulation time section counts the benches of the whole extracted block as well, which are not built, so the total against its 152 core-minutes is not measured yet (signoff/pending).
