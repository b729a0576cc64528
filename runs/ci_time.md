# CI time

`runs/ci_time.csv` is written by `kadlocksizer ci-time` from build/signoff/tripler/report.json at the end of every `.ci/run`, one row for each check of `signoff run signoff/tripler.toml`.

The committed copy comes from `bash .ci/run` on a clean clone with an empty HOME, on an 8-core machine. The whole run took 7 min 20 s of wall time and 15.9 core-minutes of user time, of which the pytest suite took 32 s. The faults check takes almost all of signoff's time, because it runs the tool's proof on a clean copy of the project, with 3 workers and so 3 ngspice runs at a time.
