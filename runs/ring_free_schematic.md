# Ring free-running on the schematic

We ran the `ring` schematic netlist (build/xschem/ring.spice, sizes from design/tripler.toml in the same commit as this note) alone at the three CI corners. An ideal current source feeds the core node and follows `en`, as the DAC steers its current to `vss` while `en` is low. Each stage-3 node carries 2 fF for the level shifter's input. `en` rises at 3 ns.

## Commands

| Command | Gives |
|---|---|
| `make schematics`, then `sh benches/ring_free_sweep.sh` | the tables below, the search for 1.2 GHz, the stage-1 phase and the reset state |
| `signoff sim signoff/tripler.toml ring_free --corner CORNER --schematic` | the `ring_free` figures at 100 uA and 195 uA |

The script writes one deck and log per corner under build/ring_free_sweep and runs the three corners at once, one thread each, in about 25 s of wall time. Both use the measurements of the `ring_free` testbench. The frequency is taken over 8 periods of `v(stage3_a) - v(stage3_b)` from 5 ns after `en`. The core level is the mean of `v(core)` over the same periods. The start is the time from `en` until the differential swing first reaches 80% of its final amplitude.

## Frequency against core current

| Core current (uA) | tt (GHz) | tt core (V) | ss_1v62_125c (GHz) | ss_1v62_125c core (V) | ff_1v98_m40c (GHz) | ff_1v98_m40c core (V) |
|---|---|---|---|---|---|---|
| 100 | 0.669 | 1.052 | 0.727 | 1.004 | 0.638 | 1.073 |
| 150 | 0.972 | 1.112 | 0.998 | 1.075 | 0.948 | 1.121 |
| 200 | 1.243 | 1.163 | 1.233 | 1.135 | 1.242 | 1.164 |
| 250 | 1.487 | 1.209 | 1.441 | 1.189 | 1.516 | 1.204 |
| 300 | 1.708 | 1.252 | 1.628 | 1.239 | 1.769 | 1.241 |
| 400 | 2.096 | 1.331 | 1.954 | 1.329 | 2.219 | 1.310 |
| 500 | 2.429 | 1.402 | 2.232 | 1.411 | 2.608 | 1.373 |

## Current for 1.2 GHz

A secant search from the 150 uA and 200 uA points ends within 0.01% of 1.2 GHz.

| Corner | Core current (uA) | Core level (V) | Start (ns) |
|---|---|---|---|
| tt | 191.6 | 1.155 | 0.94 |
| ss_1v62_125c | 192.5 | 1.126 | 0.95 |
| ff_1v98_m40c | 192.6 | 1.158 | 0.91 |

On the schematic, the current that the ring needs for 1.2 GHz moves by less than 1% over the CI corners. A current-starved ring runs at about I / (C V), and the core level settles where the stages take the current that they are fed, so process, supply and temperature move the core level rather than the frequency. The spread that the DAC has to cover therefore comes from its own reference and from the extracted ring's wiring capacitance, not from the ring's corners.

The ring's high level at 1.2 GHz is 1.13 V to 1.16 V, above the "about 1 V" of the plan. It falls to 1.00 V at 100 uA at ss_1v62_125c.

## Start and antiphase

The ring starts at every current and corner in the table, in 0.43 ns to 1.61 ns, longest at 100 uA. The reset state already holds the two rings in antiphase, so the start is mostly the time to charge the core node.

The phase of `stage1_b` against `stage1_a`, taken at half the core level, is 178.6 to 187.6 degrees in the first period after `en` and 179.89 to 180.05 degrees once settled, over all currents and corners. No run started in phase.

## Reset state

With `en` low and no core current, the core node sits at 9 mV to 10 mV, `stage1_a` at `vss` and `stage1_b` at 0.82 V to 1.04 V. The hold pfet is 0.42 um wide and 0.5 um long, because it fights the stage-1 pfets of ring b and the stage-1 coupler, whose gates are low and whose sources are the discharged core node. It takes 20 uA from `vdd` at tt, 14 uA at ss_1v62_125c and 31 uA at ff_1v98_m40c while `en` is low. A first sizing with a 2 um hold pfet at minimum length held `stage1_b` at 1.1 V to 1.4 V but took 154 uA to 264 uA in reset.
