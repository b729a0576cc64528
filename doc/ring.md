# Ring

The ring is the tripler's oscillator. Two single-ended rings of three inverters, A and B, are joined at each stage by a pair of weak cross-coupled inverters, so the two rings run in antiphase. Every ring and coupler inverter sits between the core node `core` and `vss`. The pfet bodies are on `vdd`, in one n-well. The core node is fed by a current (the DAC in the block, an ideal source in the testbench), so the ring is current-starved and its frequency follows that current. The nodes swing from `vss` to the core node's voltage, about 1 V.

A MOS capacitor from `core` to `vss` holds the core node steady over a cycle.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.8 V. Pfet bodies, the enable inverter and the hold pfet |
| `vss` | supply | ground, the only substrate tie |
| `en` | input | CMOS level. Low resets the ring |
| `core` | inout | core node, fed by the core current |
| `stage1_a` | inout | stage 1 of ring A, where the harmonic generator injects |
| `stage1_b` | inout | stage 1 of ring B, where the harmonic generator injects |
| `stage3_a` | output | stage 3 of ring A, to the level shifter |
| `stage3_b` | output | stage 3 of ring B, to the level shifter |

The port order of the schematic, the symbol and the layout is the order of this table.

## Reset

An inverter on `vdd` makes `reset` from `en`. While `en` is low:

- a switch discharges `core` to `vss`,
- an nfet holds `stage1_a` low,
- a pfet holds `stage1_b` at `vdd`.

When `en` rises, the core node charges and both rings start from the same antiphase state every time. An off nfet on `stage1_b` and an off pfet on `stage1_a` mirror the two hold devices, so both stage-1 nodes carry the same load.

## Sizes

Every size is in `design/tripler.toml`. The schematic reads the widths and lengths through Tcl arrays that the tool writes, and the layout generator reads the same file. The schematic draws each device as one finger, and the layout may split it into the `fingers` given there.

## Layout

The layout is drawn in Magic from Tcl that kadlocksizer writes from `kadlocksizer/templates/ring.tcl.j2`, with the kit's device generators. A p+ guard ring on `vss` surrounds every device, and an n+ ring on `vdd` surrounds the n-well.
