# Ring

The ring is the tripler's oscillator. Two single-ended rings of three inverters, A and B, are joined at each stage by a pair of weak cross-coupled inverters, so the two rings run in antiphase. Every ring and coupler inverter sits between the core node `core` and `vss`. The pfet bodies are on `vdd`, in one n-well. The core node is fed by a current (the DAC in the block, an ideal source in the testbench), so the ring is current-starved and its frequency follows that current. The nodes swing from `vss` to the core node's voltage, about 1.2 V at 1.2 GHz.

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
- a long, narrow pfet pulls `stage1_b` up from `vdd`. Against the ring's stage-1 pfets it holds the node at 0.8 V to 1.0 V and draws 14 uA to 31 uA (runs/ring_free_schematic.md).

When `en` rises, the core node charges and both rings start from the same antiphase state every time. An off nfet on `stage1_b` and an off pfet on `stage1_a` mirror the two hold devices, so both stage-1 nodes carry the same load.

## Sizes

Every size is in `design/tripler.toml`. The schematic reads the widths and lengths through Tcl arrays that the tool writes, and the layout generator reads the same file. The schematic draws each device as one finger, and the layout may split it into the `fingers` given there.

## Layout

The layout is drawn in Magic from Tcl that kadlocksizer writes from `kadlocksizer/templates/ring.tcl.j2` and `design/tripler.toml`, with the kit's device generators. It is 23.6 um by 14.4 um.

- Each inverter or coupler is a column, its pfet in the n-well above its nfet, with the diffusion gap at the rule's minimum.
- The devices of ring A mirror those of ring B about the vertical axis. Going out from the axis on each half come the couplers of stages 1, 2 and 3, then the inverters of stages 2, 3 and 1, then the hold device and its dummy.
- The core switch sits at one end of the nfet row and the enable inverter at the other. The decoupling capacitor lies above the n-well.
- Each stage net has one metal2 track, kept apart from the others, and the device contacts stay in local interconnect where no metal1 is needed. The tracks of a net of ring A and its twin of ring B run at different heights, so the wiring is not a mirror image.
- A p+ guard ring on `vss` surrounds every device, and an n+ ring on `vdd` surrounds the n-well.

Extraction puts 4.95 fF to 5.36 fF of wiring on each stage node, equal on rings a and b within 1.3%. runs/ring_free.md gives the extracted ring's figures.
