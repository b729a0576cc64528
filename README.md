# kadlocksizer

kadlocksizer sizes injection-locked ring frequency triplers on sky130, and this repository proves it on one block. The block, `tripler`, makes a 1.2 GHz differential clock from a 400 MHz sine. A buffer drives a harmonic generator whose complementary diode-connected clipping devices give class-C currents rich in the third harmonic. Mirrors inject those currents into a three-stage pseudo-differential ring, which locks at three times the reference. The ring is tuned only by its core current, set by a 7-bit current-steering DAC.

The tool simulates with the kit's combined library and puts back the temperature coefficients of res_xhigh_po's body, which ngspice drops there. It measures the injected third-harmonic current, the ring's effective Q and its free-running frequency and current at each corner, and applies the lock-range relation with its margin. Its decks take the block's front end from the drawn cells: the three-phase reference buffer (`ref_buffer_three_phase` with its three `phase_driver` cells) driving three `injector` cells on each stage-1 node, whose drives lie 120 degrees apart so that each node's fundamental cancels. The reference enters through a coupling capacitor and an input buffer that drives the buffer's RC network. Every view reads its sizes from `design/tripler.toml`, which is written by hand until the tool's sizing step exists. The limiting buffer (`ref_buffer`) and the clipper with its canceller (`clipper`) are drawn as well, for the front-end study and the tool's second ring. Only the ring is laid out.

## Set-up and use

On a fresh machine with the sky130A kit under `$PDK_ROOT`:

```
make          # Python environment, schematic netlists, layouts, then signoff run signoff/tripler.toml
make test     # unit tests, then the same sign-off
```

`make test` took about 15 minutes on 8 cores (runs/ci_time.md), most of it in signoff's faults check and the pytest suite.

`.ci/run` installs the system packages that are missing, then calls `make test` and prints `signoff/pending`.

The set-up reads two environment variables. `PDK_ROOT` must name the folder that holds the kit, and there is no default. `PDK` names the kit under it and defaults to `sky130A` in the Makefile, `.ci/run` and `xschem/xschemrc`.

The tool itself runs as `kadlocksizer` (or `python -m kadlocksizer`) from the virtual environment in `.venv`.

| Command | Does |
|---|---|
| `make report` | `kadlocksizer evaluate`: f0, I_osc, Q and the harmonic currents at each corner of `design/targets.toml`, held and in the locked ring, with the spur, the predicted edges and the margin, in `runs/tool_report.md` |
| `make report-pvt` | the same report at every corner of `signoff/tripler-pvt.limits.toml`, the CI corners of the file that it includes first, in `runs/pvt/` |
| `make proof` | `kadlocksizer proof`: the same predictions against stepped transient sweeps of the ring injected through the harmonic generator, in `runs/proof.md`; exits non-zero at its first miss (`--keep-going` finishes every edge) |
| `make front-end` | the tool's report with the limiting buffer of `design/front_end_limiter.toml` driving a clipper and its canceller on each node, in `runs/front_end/`; doc/front_end.md reads it |
| `make q-check` | `kadlocksizer q-check`: Q against the lock band under ideal injection at f0, and the centre offset against a second simulation, at one corner, in `runs/q_check.md` |
| `make mismatch` | `kadlocksizer mismatch`: the core current, the spur, the running harmonic currents and the centre offset of the ring locked through the front end under the kit's mismatch models, for seeds 1 to 8 and without mismatch at each corner of `design/targets.toml`, in `runs/mismatch/` |
| `make sim-time` | `kadlocksizer sim-time`: CPU seconds per simulated nanosecond of the ring locked through the front end at tt, over 100 ns at the benches' step, recorded in `runs/ci_time.md` |
| `make proof-variant` | the proof on the second ring and clipper pair of `tests/cases/variant_tripler.toml`, driven by the ideal sines of `tests/cases/variant_targets.toml` (`--stand-in`), in `runs/variant/` |
| `make q-check-variant` | the Q check on the same second ring, in `runs/variant/q_check.md`; the planted tool faults run this and the variant's proof |
| `kadlocksizer layout ring --out FILE` | the Magic Tcl that draws the ring from `design/tripler.toml` |

doc/lock_model.md defines the measurements, and doc/front_end.md records the front-end study.

## Sign-off

The project needs the `signoff` command on PATH. It judges what the project builds (DRC, LVS, extraction, every bench on the extracted netlist at each corner, the locked limits and the planted faults). Its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Path | Holds |
|---|---|
| `kadlocksizer/` | the sizing tool, the layout generator and its templates |
| `design/` | `tripler.toml`, the sizes that every view reads |
| `xschem/` | schematics and symbols |
| `benches/` | the ngspice testbenches that signoff runs |
| `signoff/` | the configurations, the locked limits copies and `pending` |
| `checks/` | the project's own layout checks |
| `tests/` | pytest tests, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | cell notes and the design review table |
| `runs/` | short reports of runs |
