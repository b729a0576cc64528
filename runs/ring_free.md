# Ring free-running after extraction

Made by `make views`, then `signoff run signoff/tripler.toml`, on the sources of the commit that adds this note. signoff ran the `ring_free` testbench on Magic's extraction of build/layout/ring.gds (devices and wiring capacitance) at the three CI corners and wrote these figures to build/signoff/tripler/spec/values.csv.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| Frequency at 100 uA (GHz) | 0.519 | 0.581 | 0.476 |
| Core level at 100 uA (V) | 1.048 | 1.004 | 1.070 |
| Start at 100 uA (ns) | 1.77 | 1.78 | 1.75 |
| Frequency at 250 uA (GHz) | 1.167 | 1.157 | 1.142 |
| Core level at 250 uA (V) | 1.204 | 1.189 | 1.200 |
| Start at 250 uA (ns) | 0.84 | 0.88 | 0.81 |

The start rows hold a project limit of 5 ns. The others are stretch rows.

The wiring that extraction adds costs about a fifth of the frequency. At 195 uA the schematic runs at 1.218 GHz at tt and the extraction at 0.951 GHz, with 4.95 fF to 5.36 fF of wiring on each stage node, equal on rings a and b within 1.3%. The ring therefore needs about 250 uA for 1.2 GHz after extraction, against about 192 uA on the schematic.

## Simulation speed

Made by `signoff extract signoff/tripler.toml ring`, then `sh benches/ring_speed.sh`, which times a 50 ns and a 250 ns transient of the extracted ring at tt with one ngspice thread and takes the difference.

| Figure | Value |
|---|---|
| Transistors in the extraction | 44 |
| Wiring capacitors | 51 |
| Seconds per simulated ns | 0.0357 |
| Model load and set-up (s) | 6.51 |

That is about 0.8 ms per transistor and simulated nanosecond, measured while other simulations shared the 8 cores, against the 4.5 ms of the feasibility runs on which the architecture's CI budget rests. The budget's own figure, 0.6 s/ns, applies to the whole extracted tripler and is measured when the block exists.
