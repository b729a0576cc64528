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

### RC network

The reference reaches three phase drivers through a passive network. A series resistor with a capacitor to `vss` lags the reference by 60 degrees, a series capacitor with a resistor to `vss` leads it by 60 degrees, and a divider of two equal resistors gives it in phase. Each output is about half the reference. Driver 0 takes the lead, driver 1 the lag and driver 2 the divided reference with its node outputs swapped, so that driver k lags driver 0 by 120 k degrees. We trimmed the two resistors by simulation at tt for 120 degrees between the injected currents.

A change of RC moves the lead and the lag together, by 0.43 radian for each unit of ln RC, and leaves the divided reference alone. The ss_1v62_125c corner raises RC by 31% (resistance 15% and capacitance 14%), which moves the two RC outputs by about 7 degrees against the third. We made the network's impedance low, with resistors of 1.5 to 3.7 kOhm and capacitors of about 100 and 200 fF, so that the drivers' inputs load it by a few percent whatever the corner.

### Phase driver

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | |
| `wave` | input | the network output of this driver |
| `middle` | input | half of `vdd`, the gate of the nfet dump |
| `bias_n`, `bias_p` | input | gates of the tail current sources |
| `rest_n`, `rest_p` | input | levels that hold idle clipping devices just off, `rest_n` also the gate of the pfet dump |
| `drive_na`, `drive_pa` | output | the two clipping devices of one injector on node a |
| `drive_nb`, `drive_pb` | output | the same on node b |

Three inverters of one size square the wave. Each is self-biased by its own feedback resistor and AC-coupled from the one before, so each rests at its own trip point and no offset grows from stage to stage. An earlier form with DC-coupled stages latched on in four of eight mismatch samples at rest. The second inverter gives the square, and the third, AC-coupled from it, the inverted square. A transmission gate delays the square to match.

Two detectors of a high level, inverters with a strong pfet and a weak long nfet, read the square and the inverted square. Each tail current, an nfet source and a pfet source mirrored from `bias_n` and `bias_p`, is steered by three devices: to node a's clipping device while the square is high, to node b's while it is low, and to the rail between the two and at rest, when both detectors read low. While a clipping device is idle, a reset device holds its gate at `rest_n` or `rest_p`, its gate voltage at about a sixtieth of the pulse current, so that the next pulse starts just below threshold. The idle clipping device then carries about 0.3 uA and its mirror under 1 uA.

The paths to node a and node b match, each through the transmission gate or the third inverter, then a detector and, for the nfet tail, one more inverter, so the two nodes see the same delays. Between pulses and at rest no tail current reaches a clipping device. The net rest current of the idle mirrors is under 0.2 uA into each node (runs/tool_report.md), so the free-running ring is the same with the reference off and on apart from the DC term under drive.

### Bias

A beta multiplier of kit devices and a 4 um res_xhigh_po sets about 11 uA in the bias diodes, with a start-up branch that pulls `bias_p` down until `bias_n` rises. Its current changed by 7% over the CI corners in the prototype's buffer runs. The tails carry 1.65 times the bias current. A divider of two long resistors gives `middle`, and two diodes fed from the bias give `rest_n` and `rest_p`. Nothing comes from outside the block but `vdd`, `vss` and the reference.

## How a candidate is judged

- The spur of the stage-3 difference, locked at f0 through the buffer, at 0.36 V and 0.44 V of reference at tt, ss_1v62_125c and ff_1v98_m40c. The limit is -20 dBc and we look for 2 dB of margin.
- The band at ss_1v62_125c and 0.36 V against the margin P.
- The running fundamental on each stage-1 node against I_osc.
- The drive into the real clipper and canceller at ss_1v62_125c and 0.36 V, about 0.5 V per side (finding R24). The three-phase candidate switches the clipping devices' currents instead of driving their gates with a sine, so there the voltage at a clipping device is its own gate voltage at the switched current, and what we judge in its place is the third harmonic that the drawn buffer delivers into the real injectors at that corner.
- The drive within 2% of its final amplitude and 0.5 degree of its final phase within 20 ns of the reference's start (finding R26).

## Results of the three-phase front end

All figures come from `make report`, which runs `kadlocksizer evaluate` on the design's schematics (runs/tool_report.md). Currents are in uA. The running rows are the ring locked at f0 through the buffer and injectors.

| Corner | Reference (V) | Spur (dBc) | Running I1, a / b | Running I1 / I_osc | Running I3, a / b | Meets -22 dBc |
|---|---|---|---|---|---|---|
| tt | 0.36 | -55.57 | 0.15 / 0.58 | 0.004 | 17.6 / 17.9 | yes |
| tt | 0.44 | -53.83 | 0.24 / 0.66 | 0.005 | 17.6 / 17.9 | yes |
| ss_1v62_125c | 0.36 | -30.92 | 6.91 / 6.70 | 0.048 | 13.5 / 13.8 | yes |
| ss_1v62_125c | 0.44 | -30.39 | 7.33 / 7.12 | 0.051 | 13.5 / 13.7 | yes |
| ff_1v98_m40c | 0.36 | -32.27 | 5.13 / 5.53 | 0.045 | 18.4 / 19.2 | yes |
| ff_1v98_m40c | 0.44 | -31.98 | 5.43 / 5.65 | 0.046 | 18.6 / 19.4 | yes |

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| drive settling (ns) | 5.0 | 7.5 | 5.0 |
| largest drive phase error (degrees) | 0.88 | 9.56 | 10.93 |
| front-end supply at rest (mA) | 0.350 | 0.251 | 0.589 |
| front-end supply driven (mA) | 0.456 | 0.410 | 0.537 |
| held I3 at 0.36 V | 46.4 | 37.1 | 44.6 |
| predicted half-width at 0.36 V | 13.52% | 9.81% | 15.04% |
| margin P | 6.35% | 6.98% | 6.90% |
| centre offset c | -0.04% | -0.44% | +0.39% |

What we read from them:

- The spur meets -20 dBc with at least 10.4 dB to spare in all six cases, with no canceller and no trim at the corners. The buffer limits, so the spur moves by 2 dB or less between the two reference amplitudes.
- The running fundamental is 0.004 to 0.051 of I_osc on both nodes, and the two nodes carry nearly the same.
- The held I3 varies by 25% over the corners, and the predicted band reaches P at every corner with room, 9.81% against 6.98% at ss_1v62_125c.
- The held net DC is within 1.4 uA of the rest current at every corner, so the predicted centre offset is under 0.5%.
- The drive settles in 5 to 7.5 ns after the reference starts, inside the 20 ns of finding R26.
- The front end draws 0.456 mA at tt with the reference on, inside the 0.6 mA that the budget gives the buffer and the harmonic generator together, and up to 0.589 mA at ff_1v98_m40c at rest.
- The drive phase errors are those of the voltages at the nfet clipping devices, whose switched waveforms differ in shape from driver to driver at ss_1v62_125c and ff_1v98_m40c. The injected currents' own phase errors were up to 9 degrees at those corners in the prototype runs.
- The running I3 is 0.36 to 0.44 of the held I3. In the locked ring each nfet mirror falls into its linear region while its node is near `vss`, and a run at tt showed it sinking 1 to 8 uA there against 55 uA with its node high. The relation uses the held figure.

### The proof through the buffer

`kadlocksizer proof --keep-going --workers 5` (runs/proof.md) ran the stepped sweeps through the drawn buffer and injectors. The upper edges pass, within 1.5% to 18% of the prediction. The lower edges miss, 31.4% to 45.2% off, because the measured band is centred 2.2% to 4.0% below f0 where the tool predicts under 0.5%, and at ff_1v98_m40c the predicted centre lies on the other side of f0. The measured bands are -19.6% to +11.6% at tt, -13.5% to +7.7% at ss_1v62_125c and -20.1% to +15.7% at ff_1v98_m40c, so the ring itself locks well beyond 3% on both sides at each corner. The tool does not yet predict that centre. It stays listed in signoff/pending, and the planted tool faults now run the proof and the Q check on the tool's second ring, which passes both without them.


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
- No mismatch run through the tool, and no sf or fs corner. The drawn buffer and injectors ran into held nodes at tt with the kit's mismatch models for eight fixed seeds, from a script that was not kept. At rest every node took under 1 uA. Driven at 0.4 V, the net DC into a node ranged from -5.9 to +13.3 uA, where the tool's run without mismatch gives 0.04 uA at 0.36 V, I1 reached 10.7 uA against 0.84 uA, and I3 lay between 37.6 and 52.2 uA. A DC of 13 uA moves the centre by about 5% (3.59% for 10 uA in runs/q_check.md), and with c of 5% P would be 14.1%, beyond the 9.8% half-width predicted at ss_1v62_125c. Mismatch at ss_1v62_125c was not run. The front end's mismatch stays listed in signoff/pending.
- No corner of the full set beyond the CI corners, no extracted parasitics and no layout of the front end.
- The tool's runs start from the operating point with `vdd` up. A test in tests/test_frontend.py ramps `vdd` from zero in 1 us at the three CI corners and finds the buffer's bias and supply current at their operating point's values. A copy of the netlist without the start-up device, run by hand at tt, stayed at 0.06 V on `bias_n`.
- No canceller on the three-phase injectors. None was needed at the CI corners.

## Decision

We chose the three-phase front end. It meets the spur with at least 10 dB to spare at both reference amplitudes at the three CI corners, its band at ss_1v62_125c and 0.36 V reaches P with room, and it settles in 5 to 7.5 ns. The tool now takes the harmonic generator from the injector's netlist and the drive from this buffer's netlist by default. Through them the proof misses every lower edge on the band's centre, and the Q check misses by 11.1% on the injectors' load on the stage-1 node (doc/lock_model.md, What the proof found). Both stay in signoff/pending, and the planted tool faults run on the tool's second ring until they pass. Candidate A and the first three-phase driver stay in this note as the record of what did not meet.
