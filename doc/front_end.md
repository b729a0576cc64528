# Front end

The front end turns the 400 MHz reference into the third-harmonic currents injected at the two stage-1 nodes of the ring. We chose a three-phase drive. Each stage-1 node takes three `injector` cells whose drives lie 120 degrees apart, so that their fundamentals cancel whatever the shape of each current and their third harmonics add. The reference buffer `ref_buffer_three_phase`, with three `phase_driver` cells, delivers those drives. These cells take the places of the architecture's `ref_buffer` and `clipper`, and every size comes from design/tripler.toml. This note describes them, records the candidates that we drew and ran, and says how each was judged.

## Injector

An injector is the harmonic generator of one drive phase on one node. Its diode-connected nfet and pfet are the clipping devices, and the nfet and pfet mirrors copy their currents into the node as a pull-down and a pull-up. The buffer feeds each clipping device a switched current, so each device conducts for about half of each reference period and the two halves of the injector alternate.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | |
| `drive_n` | input | current into the nfet clipping device, and its gate |
| `drive_p` | input | current out of the pfet clipping device, and its gate |
| `node` | inout | the stage-1 node |

Channels of 0.3 um hold each mirror's ratio over supply and temperature, so the two halves' DC stays balanced at every corner. In a prototype with 0.15 um channels the pfet half's DC moved from 1.9 to 3.9 times the nfet half's over the CI corners, and with 0.3 um from 0.96 to 1.16 times. Each mirror has two fingers that share one drain, which keeps the junction on the stage-1 node small (doc/lock_model.md, The heavier injected node).

## Reference buffer

`ref_buffer_three_phase` has the ports `vdd`, `vss`, the reference `ref`, and the twelve drives `drive_na0` to `drive_pb2`, one `drive_n` and one `drive_p` for each injector k of node a and node b.

### Input buffer

The reference reaches the block through a MIM coupling capacitor, so the source sees no DC path. An inverting class AB stage with shunt feedback drives the RC network from its output `network_in`. Its nfet gate is the summing node of an input resistor and a feedback resistor, and its pfet gate is coupled from the same node by its own capacitor and rests at `stage_p` through a resistor. The nfet therefore sinks whatever current the pfet carries at rest, five units of the stage replica's current, and the output rests at the nfet's gate voltage for that current. The buffer isolates the source from the phase drivers' kickback, and its gain at 400 MHz is about 0.8 at tt in prototype runs, so the network receives a sine a little smaller than the reference.

The buffer's output impedance is common to the three branches of the network, so it scales and turns all three outputs alike and does not move them against each other. Only its distortion could move them against each other, because each branch weights the harmonics differently. A class A version with the pfet held at `stage_p` left 7 to 12 degrees of drive phase error at tt in prototype runs. The class AB stage leaves the drive phase error where the network and the drivers put it. We ran a copy of the drawn cell with the buffer removed and the reference straight into the network, through the tool's buffer run at 0.36 V of reference (a script that was not kept), against the report's figure, which is the largest over the corner's three reference amplitudes.

| Corner | Drive phase error with the buffer (deg) | Without the buffer, 0.36 V (deg) | Settling with / without (ns) |
|---|---|---|---|
| tt | 5.52 | 5.59 | 7.5 / 7.5 |
| ss_1v62_125c | 6.15 | 6.37 | 15.0 / 15.0 |
| ss_1v62_m40c | 7.60 | 5.25 | 20.0 / 20.0 |
| ff_1v98_m40c | 5.53 | 5.72 | 10.0 / 10.0 |

At rest the buffer takes five units of the stage replica's current, 0.103 mA at tt, 0.041 mA at ss_1v62_m40c and 0.221 mA at ff_1v98_125c in an operating point of the cell (a deck that was not kept).

### RC network

The network splits the buffer's output into three sines. A series resistor with a capacitor to `vss` lags by 60 degrees, a series capacitor with a resistor to `vss` leads by 60 degrees, and a divider of two equal capacitors gives the in-phase sine. Driver 0 takes the lead, driver 1 the lag and driver 2 the divided sine with its node outputs swapped, so that driver k lags driver 0 by 120 k degrees.

A change of RC moves the lead and the lag together, by 0.43 radian for each unit of ln RC, and leaves the divider alone. Two things set RC. The resistor and capacitor corners raise it by 31% at ss and lower it at ff, which no design of this network removes. Temperature moves res_xhigh_po by -1.47e-3 per kelvin, 10% at -40 C and -12% at 125 C, and that we remove: each network resistor is a res_xhigh_po in series with a res_high_po of the same width, whose coefficient is positive, with a length ratio of 16 so that the two nearly cancel. The pair changes by under 1% between -40 C and 125 C at tt. The capacitive divider keeps the in-phase output free of the phase that a resistive divider takes from the driver's capacitive input, and it draws no DC from the buffer. A long resistor to `vss` gives it its DC level.

The network runs at 1.5 times the impedance of the earlier network that hung on the source, so that the buffer drives it with about half the current, and the resistors were trimmed by simulation at tt for 60 degrees on either side of the divided sine with the drivers' inputs in place.

### Phase driver

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | |
| `wave` | input | the network output of this driver |
| `middle` | input | 0.6 of `vdd`, the gate of the nfet dump |
| `bias_n`, `bias_p` | input | gates of the tail current sources |
| `rest_n`, `rest_p` | input | levels that hold idle clipping devices just off, `rest_n` also the gate of the pfet dump |
| `stage_p` | input | rest level of the squaring stages' pfet gates |
| `drive_na`, `drive_pa` | output | the two clipping devices of one injector on node a |
| `drive_nb`, `drive_pb` | output | the same on node b |

Three inverters square the wave, each AC-coupled from the one before. Each nfet's gate rests at its stage's output through a feedback resistor, so each stage rests where its nfet sinks what its pfet carries and no offset grows from stage to stage. Each pfet's gate is coupled by its own capacitor and rests at `stage_p`, so each pfet carries a copy of the stage replica's current. The second inverter gives the square, and the third, AC-coupled from it, the inverted square. A transmission gate delays the square to match.

The earlier driver used self-biased inverters with both gates on one node. Such a stage rests at its trip point, where at 1.62 V and -40 C on slow devices both devices barely conduct, so the first stage's gain collapsed and the detectors never fired (finding R27). With its pfet held at `stage_p` the stage carries a defined current at every corner. The first stage's pfet rests through a short resistor so that its gate follows `stage_p` within a few nanoseconds of the reference's start.

Two detectors of a high level, inverters with a strong pfet and a weak long nfet, read the square and the inverted square. Each tail current, an nfet source and a pfet source mirrored from the filtered bias lines, is steered by three devices: to node a's clipping device while the square is high, to node b's while it is low, and to the rail between the two and at rest, when both detectors read low. While a clipping device is idle, a reset device holds its gate at `rest_n` or `rest_p`, a little under its threshold. The nfet dump's gate at 0.6 of `vdd` keeps the nfet tail in saturation at 1.62 V and -40 C, where half of `vdd` left it at 0.1 V in prototype runs.

### Bias

A beta multiplier of kit devices sets about 11 uA in the bias diodes, with a start-up branch that pulls `bias_p` down until `bias_n` rises. Its resistor is a series pair like the network's, so its current follows the devices' mobility over temperature as it did before the resistors' coefficients were in force. The drivers' tail gates take `bias_n` and `bias_p` through an RC low-pass each, so that their switching at the reference's start does not disturb the beta multiplier. In prototype runs an unfiltered line moved the squaring stages' current and the drive phase for 30 ns.

The squaring stages' pfets and the input buffer's pfet rest at `stage_p`, the gate voltage of a replica of four stage pfets fed by a resistor to `vss`. The replica is fed from the supply through a resistor and not from the beta multiplier, and it carries four units so that `stage_p` stays stiff against the charge that the stages' pfet gates return when the reference starts. Its current rises with the supply and falls at slow corners and in the cold, about 23 uA for each unit at tt. A divider of two long resistors gives `middle`, and two diodes fed from the bias give `rest_n` and `rest_p`. Nothing comes from outside the block but `vdd`, `vss` and the reference.

## How a candidate is judged

Every target holds at each of the thirteen corners of signoff/tripler-pvt.limits.toml, at both ends of the reference range where the figure depends on it.

- The drive settles within 2% of its final amplitude and 0.5 degree of its final phase within 20 ns of the reference's start (finding R26), for the slowest of the twelve drives.
- The spur of the stage-3 difference, locked at f0 through the buffer, is at most -22 dBc at 0.36 V and 0.44 V of reference, 2 dB inside the -20 dBc limit.
- The running fundamental on each stage-1 node stays under a tenth of I_osc.
- The predicted band at 0.36 V reaches the margin P on its narrower side.
- The mean current out of the reference source stays under 1 uA (finding R29).
- Under the kit's mismatch, at tt, ss_1v62_125c, ss_1v62_m40c and ff_1v98_m40c over eight fixed seeds, the spur stays inside -22 dBc. A sample that misses is listed with its figure.

## Results at every corner

All figures in this section come from `make report-pvt`, which runs `kadlocksizer evaluate` on the design's schematics at the thirteen corners of signoff/tripler-pvt.limits.toml with the resistors' temperature coefficients in force (runs/pvt/tool_report.md). `make report` runs the four CI corners alone (runs/tool_report.md) and gives the same figures there. Currents are in uA. The running figures are the ring locked at f0 through the buffer and injectors, and the spur is that of the stage-3 difference.

| Corner | Core current (uA) | I_osc (uA) | Q | Drive settling (ns) | Drive phase error (deg) | Reference current (uA) | Supply at rest (mA) | Supply driven (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 220.89 | 135.52 | 1.267 | 7.5 | 5.52 | 0.000 | 0.546 | 0.651 |
| ss_1v62_125c | 226.77 | 145.00 | 1.303 | 15.0 | 6.15 | 0.000 | 0.466 | 0.593 |
| ss_1v62_m40c | 278.70 | 169.33 | 1.236 | 20.0 | 7.60 | 0.000 | 0.330 | 0.403 |
| ff_1v98_m40c | 217.77 | 123.96 | 1.196 | 10.0 | 5.53 | 0.000 | 0.697 | 0.741 |
| tt_1v62_m40c | 260.02 | 156.99 | 1.230 | 12.5 | 5.53 | 0.000 | 0.404 | 0.445 |
| tt_1v62_125c | 205.71 | 131.71 | 1.299 | 12.5 | 4.91 | 0.000 | 0.570 | 0.669 |
| tt_1v98_m40c | 240.74 | 138.13 | 1.227 | 12.5 | 5.33 | 0.000 | 0.535 | 0.620 |
| tt_1v98_125c | 204.01 | 130.56 | 1.297 | 7.5 | 5.35 | 0.000 | 0.852 | 0.937 |
| ss_1v98_m40c | 260.13 | 150.93 | 1.246 | 15.0 | 5.72 | 0.000 | 0.430 | 0.550 |
| ss_1v98_125c | 225.58 | 143.98 | 1.302 | 15.0 | 7.84 | 0.000 | 0.693 | 0.802 |
| ff_1v62_m40c | 185.79 | 131.69 | 1.182 | 10.0 | 9.72 | 0.000 | 0.519 | 0.510 |
| ff_1v62_125c | 185.31 | 118.80 | 1.291 | 7.5 | 6.34 | 0.000 | 0.711 | 0.781 |
| ff_1v98_125c | 181.84 | 117.21 | 1.289 | 5.0 | 6.05 | 0.000 | 1.074 | 1.152 |

| Corner | Held I3 at 0.36 V (uA) | Spur at 0.36 V (dBc) | Spur at 0.44 V (dBc) | Running I1 / I_osc, 0.36 V | Running I1 / I_osc, 0.44 V | Predicted half-width (%) | Narrower edge (%) | Margin P (%) | Centre offset (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 41.59 | -37.51 | -36.58 | 0.026 | 0.028 | 12.105 | 12.04 | 8.490 | -1.403 |
| ss_1v62_125c | 35.46 | -35.53 | -35.63 | 0.031 | 0.031 | 9.388 | 9.33 | 7.690 | -0.893 |
| ss_1v62_m40c | 24.79 | -40.76 | -40.02 | 0.022 | 0.021 | 5.924 | 5.91 | 7.478 | -0.759 |
| ff_1v98_m40c | 38.30 | -31.97 | -32.31 | 0.049 | 0.048 | 12.919 | 12.88 | 8.918 | -1.675 |
| tt_1v62_m40c | 28.13 | -40.10 | -39.87 | 0.019 | 0.018 | 7.282 | 7.28 | 7.519 | -0.785 |
| tt_1v62_125c | 37.57 | -37.96 | -37.30 | 0.022 | 0.024 | 10.981 | 10.76 | 6.376 | -0.058 |
| tt_1v98_m40c | 33.95 | -39.11 | -38.29 | 0.020 | 0.022 | 10.018 | 10.02 | 7.323 | -0.660 |
| tt_1v98_125c | 44.60 | -38.02 | -36.43 | 0.031 | 0.034 | 13.172 | 13.17 | 6.813 | +0.336 |
| ss_1v98_m40c | 30.55 | -39.01 | -38.84 | 0.022 | 0.023 | 8.123 | 8.12 | 6.803 | -0.329 |
| ss_1v98_125c | 39.41 | -35.73 | -35.04 | 0.034 | 0.035 | 10.510 | 10.45 | 6.877 | -0.376 |
| ff_1v62_m40c | 30.34 | not locked, 2280 degrees | not locked, 2188 degrees | 0.068 | 0.059 | 9.748 | 9.74 | 15.828 | -6.072 |
| ff_1v62_125c | 36.29 | -32.66 | -32.31 | 0.045 | 0.045 | 11.833 | 11.82 | 8.101 | +1.155 |
| ff_1v98_125c | 46.80 | -33.59 | -32.39 | 0.066 | 0.064 | 15.494 | 15.48 | 8.797 | +1.598 |

What we read from them:

- The drive settles within 20 ns at every corner, 5 to 15 ns at twelve of them and exactly 20 ns at ss_1v62_m40c, where the earlier driver never settled (30 ns and a phase error of 178 degrees).
- Twelve corners lock at both reference amplitudes with a spur of -31.97 dBc or better, at least 9.9 dB inside -22 dBc. ss_1v62_m40c, the corner that failed before, gives -40.76 and -40.02 dBc.
- ff_1v62_m40c does not lock at f0 at either amplitude. The ring runs at about 1.045 GHz there under drive (below).
- The running fundamental is 0.018 to 0.068 of I_osc at every corner, under the tenth that we aim for.
- The mean current out of the reference source is under 1 nA at every corner, at rest and driven.
- The predicted band reaches the margin P at ten corners. It falls short at ss_1v62_m40c (5.92% against 7.48%), tt_1v62_m40c (7.28% against 7.52%) and ff_1v62_m40c (9.75% against 15.83%), where the centre offset of -0.76%, -0.79% and -6.07% raises P.
- The drive phase error is 4.9 to 9.7 degrees, against 0.9 to 10.9 degrees of the earlier front end at the three earlier CI corners. At tt it grew from 0.9 to 5.5 degrees. The same drivers with the reference straight into the network give about the same error (Input buffer), so it comes from the redrawn drivers and network and not from the buffer.

### The 1.62 V, -40 C corners at rest

The squaring stages now rest where their nfet sinks the stage replica's current, 0.82 to 0.87 V at 1.62 V and -40 C. The detectors of a high level cannot trip above `vdd` less the pfet's threshold, about 0.77 V on slow devices there, so at rest they read a high level, and the nfet tails are steered into the pfet clipping devices. In the buffer runs of the report the pfet clipping devices of ss_1v62_m40c and ff_1v62_m40c rest at 0.40 and 0.44 V, where they should rest just under threshold near 0.8 V, and their mirrors inject at rest, 14.9 uA into a held node at ff_1v62_m40c against under 1 uA at the other corners (the report's rest_ua row). The calibration takes that rest current in, and when the reference starts the pulses replace it, so the band's centre moves. At ff_1v62_m40c the ring found 1.2 GHz at 185.8 uA with the front end so at rest, against the 217.0 uA that the feasibility study "Three-phase front end under mismatch and over the full PVT set" (The full PVT set) found there with the earlier front end, and once driven it runs at about 1.045 GHz, far outside its band. This is the cause of the three misses above, and it stays listed in signoff/pending.

Detectors of a low level on the opposite squares, a strong nfet and a weak pfet, read neither square as low at rest, because the squares rest well above the nfet's threshold. In buffer runs of a copy with them (a script not kept), the clipping devices rested just under threshold at all four corners that we ran, but the drive at ss_1v62_m40c then settled in 27.5 to 30 ns and its phase error at ff_1v62_m40c rose to 12.6 to 21 degrees, depending on the detectors' sizes. We did not adopt it in this change.

## Mismatch

`make mismatch` (`kadlocksizer mismatch`, runs/mismatch/mismatch.md) loads the kit's mismatch sections with fixed seeds 1 to 8 and runs each sample as the calibration and the locked ring of the report do, at tt, ss_1v62_125c, ss_1v62_m40c and ff_1v98_m40c and at 0.36 V and 0.44 V of reference. The seeds move the devices of the ring as well as those of the front end. The centre offset of a sample is the change of its running DC against the sample without mismatch, times the centre shift per uA that the free-running ring gives at that corner.

| Corner | Spur without mismatch (dBc) | Worst spur (dBc) | Seed | Largest running I1 / I_osc | Seed | Centre offset range (%) |
|---|---|---|---|---|---|---|
| tt | -37.51 | -30.52 | 4 | 0.073 | 4 | -1.31 to +0.73 |
| ss_1v62_125c | -35.53 | -29.86 | 3 | 0.072 | 4 | -0.70 to +0.25 |
| ss_1v62_m40c | -40.02 | -30.28 | 3 | 0.063 | 3 | -1.01 to +0.38 |
| ff_1v98_m40c | -31.97 | -25.79 | 6 | 0.108 | 6 | -1.50 to +0.92 |

- Every sample locks, and the worst spur, -25.79 dBc at ff_1v98_m40c, meets -22 dBc with 3.8 dB to spare.
- One sample, seed 6 at ff_1v98_m40c, leaves 0.108 of I_osc of running fundamental on a node, over the tenth that we aim for. It is listed in signoff/pending.
- The running DC moves the centre by -1.50% to +0.92%.
- The feasibility study "Three-phase front end under mismatch and over the full PVT set" ran the earlier front end over the same eight seeds at the three earlier CI corners. It found a worst spur of -25.5 dBc at ff_1v98_m40c and -26.5 dBc at ss_1v62_125c, a running fundamental up to 0.113 of I_osc, and centre offsets from the running DC of -1.8% to +1.2%. Our worst spur at ff_1v98_m40c lies within 0.3 dB of the study's, and at ss_1v62_125c ours is 3.4 dB better. The largest running fundamental and the range of the centre offset are within the study's.

## Temperature

The tool now simulates every corner with the temperature coefficients of res_xhigh_po's body in force, which ngspice drops when it reads the kit's combined library. It redefines the body's sheet resistance at the corner's temperature from the coefficients of the kit's ngspice model, and tests/test_corners.py checks one resistor at -40, 27 and 125 C against the coefficients by hand. The front end's resistors that set a phase or a current are series pairs of res_xhigh_po and res_high_po, whose coefficients nearly cancel, so the network and the beta multiplier behave as they did when the resistors were flat. The feedback and bias resistors of the squaring stages, the buffer and the dividers set only DC levels through AC coupling, and stay res_xhigh_po. The stage replica's feed resistor is res_xhigh_po as well, so the stage current rises by about a tenth at 125 C and falls at -40 C against a flat resistor.

The table compares `make report-pvt` with the coefficients (runs/pvt/tool_report.md) against the same command run in a clone with tests/faults/flat_resistors.patch applied, where res_xhigh_po's body is flat as the combined library leaves it (runs/pvt_flat/tool_report.md). Each cell gives the figure with the coefficients first.

| Corner | Drive phase error (deg), with / flat | Settling (ns), with / flat | Spur at 0.36 V (dBc), with / flat | Spur at 0.44 V (dBc), with / flat | Held I3 at 0.36 V (uA), with / flat | Supply at rest (mA), with / flat |
|---|---|---|---|---|---|---|
| tt | 5.52 / 5.52 | 7.5 / 7.5 | -37.51 / -37.51 | -36.58 / -36.58 | 41.59 / 41.59 | 0.546 / 0.546 |
| ss_1v62_125c | 6.15 / 6.14 | 15.0 / 15.0 | -35.53 / -35.16 | -35.63 / -35.24 | 35.46 / 33.87 | 0.466 / 0.432 |
| ss_1v62_m40c | 7.60 / 5.95 | 20.0 / 17.5 | -40.76 / -41.56 | -40.02 / -40.92 | 24.79 / 26.04 | 0.330 / 0.352 |
| ff_1v98_m40c | 5.53 / 6.12 | 10.0 / 7.5 | -31.97 / -31.89 | -32.31 / -32.29 | 38.30 / 40.14 | 0.697 / 0.745 |
| tt_1v62_m40c | 5.53 / 5.98 | 12.5 / 12.5 | -40.10 / -39.04 | -39.87 / -38.76 | 28.13 / 29.12 | 0.404 / 0.428 |
| tt_1v62_125c | 4.91 / 4.62 | 12.5 / 10.0 | -37.96 / -38.83 | -37.30 / -38.10 | 37.57 / 36.33 | 0.570 / 0.530 |
| tt_1v98_m40c | 5.33 / 5.49 | 12.5 / 10.0 | -39.11 / -38.07 | -38.29 / -37.50 | 33.95 / 35.82 | 0.535 / 0.574 |
| tt_1v98_125c | 5.35 / 5.94 | 7.5 / 12.5 | -38.02 / -38.62 | -36.43 / -36.94 | 44.60 / 41.54 | 0.852 / 0.787 |
| ss_1v98_m40c | 5.72 / 5.89 | 15.0 / 15.0 | -39.01 / -39.31 | -38.84 / -39.10 | 30.55 / 32.36 | 0.430 / 0.463 |
| ss_1v98_125c | 7.84 / 8.11 | 15.0 / 15.0 | -35.73 / -35.81 | -35.04 / -35.10 | 39.41 / 36.25 | 0.693 / 0.637 |
| ff_1v62_m40c | 9.72 / 9.50 | 10.0 / 10.0 | unlocked 2280 deg / unlocked 1813 deg | unlocked 2188 deg / unlocked 1788 deg | 30.34 / 31.00 | 0.519 / 0.541 |
| ff_1v62_125c | 6.34 / 7.22 | 7.5 / 7.5 | -32.66 / -32.27 | -32.31 / -31.85 | 36.29 / 35.50 | 0.711 / 0.664 |
| ff_1v98_125c | 6.05 / 5.01 | 5.0 / 7.5 | -33.59 / -32.91 | -32.39 / -31.88 | 46.80 / 44.49 | 1.074 / 0.998 |

- With the series pairs the front end behaves nearly the same with and without the coefficients. The drive phase error moves by 1.7 degrees at most (ss_1v62_m40c) and the spur by 1.1 dB at most, and every corner that locks in one run locks in the other.
- The held I3 moves by up to 9%. The beta multiplier's resistor is a flat pair, so this comes from the resistors that stay res_xhigh_po, among them the stage replica's feed, which sets the squaring stages' current. We did not split it further.
- The feasibility study applied the same coefficients to the earlier front end and found the drive phase error doubled to 19 to 20 degrees at the hot ff corners, ff_1v98_125c at -20.3 dBc, and tt_1v62_m40c settling in 32.5 ns. With the series pairs the same corners give 6.1 to 6.3 degrees and -32.3 dBc at worst, and tt_1v62_m40c settles in 12.5 ns.

## Candidate A: limiting buffer

The reference is AC-coupled through a MIM capacitor into a self-biased inverter, whose feedback resistor holds it at its trip point. Driver inverters follow it, one on side a and two on side b, and weak cross-coupled inverters pull the two outputs into antiphase. The drivers swing from rail to rail, so the drive follows vdd and not the reference amplitude, and it settles with no loop. An RC low-pass on each side rounds the square, and coupling capacitors carry it to the clipping devices and to the other side's canceller. Every input is biased through a resistor from a decoupled divider of vdd, so no ideal element and no outside bias remain.

The drive that follows vdd was chosen because the canceller study in the feasibility runs found the best drive for a fixed canceller near 0.54 V at ss_1v62_125c, 0.60 V at tt and 0.66 V at ff_1v98_m40c, nearly in proportion to the supply.

`make front-end` builds this candidate from design/front_end_limiter.toml and runs `kadlocksizer evaluate` with `--buffer-netlist`. That file differs from the design only in the harmonic generator, with mirrors three times as wide and the canceller 2.25 times, because the coupled drive self-biases the clipping devices toward class C and gave about a third of the stand-in's I3 at the design's widths.

### Results of candidate A

All figures come from `make front-end` (runs/front_end/tool_report.md) on the schematic ring. Currents are in uA and the drive is the fundamental at one nfet clipping device.

| Corner | Reference (V) | Drive (V) | Spur (dBc) | Running I1, a / b | Running I1 / I_osc | Meets -22 dBc |
|---|---|---|---|---|---|---|
| tt | 0.36 | 0.557 | -21.82 | 29.4 / 39.1 | 0.202 | no |
| tt | 0.44 | 0.559 | -17.72 | 44.1 / 49.6 | 0.256 | no |
| ss_1v62_125c | 0.36 | 0.453 | -38.77 | 8.1 / 20.6 | 0.097 | yes |
| ss_1v62_125c | 0.44 | 0.455 | -28.76 | 20.6 / 24.0 | 0.114 | yes |
| ff_1v98_m40c | 0.36 | 0.651 | -9.44 | 52.2 / 62.0 | 0.359 | no |
| ff_1v98_m40c | 0.44 | 0.652 | -9.62 | 57.1 / 72.4 | 0.419 | no |

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| drive settling (ns) | 35.0 | 15.0 | 32.5 |
| front-end supply at rest (mA) | 0.410 | 0.279 | 0.830 |
| front-end supply driven (mA) | 0.498 | 0.394 | 0.709 |
| predicted half-width at 0.36 V | 6.17% | 3.11% | 12.39% |
| margin P | 7.47% | 7.21% | 21.77% |
| centre offset c | +0.75% | +0.59% | +9.85% |

What we read from them:

- The limiting works. The drive moves by 0.5% or less from 0.36 V to 0.44 V of reference at each corner, where the stand-in's fixed gain moves it by 22%.
- The drive is 0.45 V at ss_1v62_125c with 0.36 V, a little under the 0.5 V that finding R24 asks for.
- The spur misses at tt and badly at ff_1v98_m40c. The running fundamental there is 0.36 to 0.42 of I_osc, so the canceller matched at the held node does not hold in the running ring, as finding R15 warned.
- The two sides are not balanced. Side b carries more running fundamental than side a at every case, because its drive passes one more inverter.
- The band at ss_1v62_125c reaches 3.1% against P of 7.2%.
- The drive settles in 32.5 to 35 ns at tt and ff_1v98_m40c, over the 20 ns of finding R26. Its DC level at the clipping devices drifts while the coupling capacitors charge through the bias resistors, since the clipping devices rectify.
- The front end draws up to 0.83 mA at ff_1v98_m40c, over the 0.6 mA that the budget gives the buffer and the harmonic generator together.

## The first three-phase driver

The three-phase drive was first drawn with a different buffer, which this note described at commit 0857f4a. Its input inverter and splitter gave two antiphase squares, six first-order all-passes shifted them by 30, 90 and 150 degrees, and each drive switched a long device at the full supply into a clipping device behind a dead zone. At that commit `make front-end-three-phase` gave a spur of -32.8 and -33.0 dBc at tt and -30.4 and -30.1 dBc at ff_1v98_m40c, but the ring did not lock at f0 at ss_1v62_125c at either amplitude, where the held I3 was 7.1 uA and the predicted half-width 2.0% against P of 8.2%. The centre offset was +4.9% at ff_1v98_m40c, and the drive phase errors 9.4 to 21.1 degrees.

Four changes led from it to the chosen design, each tried in transient runs of the buffer into held nodes from scripts that were not kept, at tt, ss_1v62_125c and ff_1v98_m40c:

- Tail currents from the beta multiplier in place of long devices at the full supply. The held I3 then varied by 10% over the corners in place of a factor of three.
- Squares from sines. With squares through all-passes the waveform's crossing, not its fundamental, sets each drive's phase, and the crossing follows RC nearly in proportion. The phase errors of that chain reached 13 to 22 degrees at ss_1v62_125c and ff_1v98_m40c, against 3 to 9 degrees with the RC network.
- Steered tails with resets to a rest level. Switches in the sources of the tail devices stored charge and left the mirrors on for most of each period, and resets to the rails delayed each pulse by 0.4 to 0.5 ns.
- Self-biased, AC-coupled stages, after the DC-coupled chain latched on at rest in mismatch.

## What was not run

- The 60-degree drive through two matched all-passes. It was not drawn, because finding R23 leaves each node its whole fundamental under that drive, which the three-phase drive removes.
- No sf or fs corner, and no mismatch beyond the four corners of the mismatch table.
- No extracted parasitics and no layout of the front end.
- The tool's proof and Q check were not run again on the redrawn front end, so runs/proof.md and runs/q_check.md still describe the front end as it was before this change.
- The input buffer's output impedance was not measured on its own. We judged the buffer by what the drives show, with and without it.
- The tool's runs start from the operating point with `vdd` up. A test in tests/test_frontend.py ramps `vdd` from zero in 1 us at the four CI corners and finds the buffer's bias and supply current at their operating point's values.
- No canceller on the three-phase injectors. None was needed at the corners that lock.

## Decision

We chose the three-phase front end, and in this change we put it behind an AC-coupled input buffer, gave its squaring stages a defined current at every corner, and made its network and bias resistors flat over temperature. It now settles within 20 ns and locks with at least 9.9 dB to spare on the spur at twelve of the thirteen corners, and under mismatch at the four CI corners with 3.8 dB to spare. Its rest state at 1.62 V and -40 C is still wrong: ff_1v62_m40c does not lock and three cold corners fall under P. That, the supply over budget and one mismatch sample's running fundamental stay listed in signoff/pending. Candidate A and the first three-phase driver stay in this note as the record of what did not meet.
