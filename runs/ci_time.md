# CI time

`runs/ci_time.csv` is written by `kadlocksizer ci-time` from build/signoff/tripler/report.json at the end of every `.ci/run`, one row for each check of `signoff run signoff/tripler.toml`.

The committed copy comes from `bash .ci/run` on a clean clone of the commit that added the drawn harmonic generator, beside shared/ and with an empty HOME, on an 8-core machine. The whole run took 6 min 31 s of wall time and 15.8 core-minutes of user time, of which the pytest suite took 113 s. Two exploratory scripts, with up to ten ngspice processes between them, shared the machine for part of it.

The faults check took 212 s. It runs the clean proof and the clean Q check once each. Both stop at their first miss (signoff/pending), so none of the patched copies of the proof and the Q check ran in this CI run. With the template clipper of the previous part, when all four faults were caught, the same check took 564 s and the whole run 10 min 58 s, also beside other simulations.
