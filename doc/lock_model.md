# Lock-range model

The sizing tool predicts the lock band of the ring from three measurements at each corner and the relation of Adler as the D-band synthesis paper states it (section III),

    half-width = (I_inj / I_osc) (f0 / 2Q)

This note fixes what each symbol means in the tool. It was first written before any comparison with transient sweeps existed. One definition has changed since, that of Q, after the first proof missed. The change comes from the argument in "The core node is held" below and was checked against ideal injection, not fitted to the sweeps. Nothing here is fitted to them.

## Why the relation holds for a ring

An oscillator keeps running where its loop phase closes. An injected current adds to the current that the oscillator's own devices deliver to a node, and the sum has a phase that differs from the oscillator's own current by an angle of at most asin(I_inj / I_osc) when the two are perpendicular. The loop can only absorb that extra phase by moving its frequency along the slope of its open-loop phase, and the slope defines Q as Q = (w0 / 2) |d phi / d w|. The largest frequency offset that still closes the loop is therefore (w0 / 2Q) tan(asin(I_inj / I_osc)), which is (I_inj / I_osc)(w0 / 2Q) for a weak injection.

Nothing in this argument needs a tank. It needs a node where the injection and the oscillator's own current add, the amplitude of each at the oscillation frequency, and the phase slope of the loop through that node.

## Definitions

| Symbol | Definition in the tool |
|---|---|
| f0 | free-running frequency of the ring at the core current, from a transient of the ring alone, over whole periods after it has settled |
| I_osc | amplitude of the fundamental, at f0, of the current that the oscillator's own devices deliver to one stage-1 node, taken from the same transient |
| I_inj | amplitude of the third harmonic of the net current that the harmonic generator, the clipper's mirrors and the canceller together, injects into the same stage-1 node, from its transfer curve into a node held at the stage's mean voltage under a sine of the drive amplitude |
| Q | (w0 / 2) \|d phi / d w\| of the opened loop with its core node held at the free-running mean voltage, at the frequency w0 where its phase closes |
| c | fractional shift of the free-running frequency when the change of the net DC term under drive, I0 less the rest current, flows into both stage-1 nodes |

I_osc counts every device whose drain is the stage-1 node of one ring: the ring's stage-1 inverter and the coupler inverter that drives that node from the other ring. Both are part of the oscillator, and both set the node's phase in the free-running ring. It does not count the injection, the reset devices, which are off, or the dummies. The tool takes the channel current of each of these devices as the model computes it, and the fundamental from a Fourier sum over a whole number of periods.

The channel current is the one that belongs in the relation. In the oscillator of the paper, I_osc is the current that the active devices deliver into the tank, and the tank holds every capacitance of the node, the devices' own junctions and overlaps among them. In the ring the node's capacitance plays the tank's part. I_inj is measured the same way, as the channel current of the injecting mirrors into a node held at a fixed voltage. Series ammeters in the drains would also carry the drains' capacitive currents, which partly cancel the channel current at the fundamental.

I_inj and I_osc are taken at the same single-ended node, so their ratio does not depend on how the two halves are combined.

The free-running ring already carries the harmonic generator at rest, with its drives at their biases, so its rest current is in f0. Only the change of the DC term under drive moves the band's centre, and c is taken with that change alone. The earlier tool injected the whole of I0, which counts the rest current twice. At ss_1v62_125c the rest current is 5.4 uA of the 12.7 uA (runs/tool_report.md).

## Injection through the canceller

The clipper's fundamental is as large as I_osc, and with it the ring is forced rather than pulled: in the first proof it stayed locked 17% below f0 at tt and 30% below at ff_1v98_m40c. The harmonic generator in the tool's decks therefore carries the canceller of the architecture, a complementary transconductor on each stage-1 node whose gates take the opposite side's drive (sizes in design/tripler.toml). Its DC sweep gives the net curve, and the relation uses the net I3. Ideal sources still stand in for the reference buffer's outputs and the canceller's biases until the buffer is drawn.

Because the mirrors' output moves with the swinging node, a canceller matched at the held node does not cancel the running fundamental. The tool therefore also locks the ring at f0 through the harmonic generator, at the smallest and the largest drive in one run, and takes the net I0, I1 and I3 of the channel currents into each stage-1 node over exactly 16 reference periods, with the 400 MHz spur of the stage-3 difference from a coherent FFT of the same window. A window that the record does not cover fails. The report gives the held and the running sets, and the running fundamental against I_osc.

## How Q is measured

The loop is opened at the gates of both stage-1 inverters, which the tool cuts from stage 3 in the ring's own schematic netlist. Each stage-3 node then drives a replica of the stage-1 inverter. The replica's drain follows the real stage-1 node, so its gate sees the same Miller swing, and its source follows the core node, so it takes none of the core current.

The opened gates are driven with the free-running stage-3 waveforms, averaged over the measured periods and replayed at five frequencies from 4% below to 4% above f0. At each frequency the response is the ratio of the fundamentals of the returned stage-3 difference and of the driving difference, over the last 6 of 16 periods. The loop phase closes where that ratio's phase crosses zero, and Q = (w0 / 2) |d phi / d w| there. Because the drive is the ring's own waveform, the phase closes at f0 and the gain there is one, which the report shows as a check of the model.

### The core node is held

In these runs the core node is held by a voltage source at the free-running ring's mean core voltage. The reason lies in where the charge for a faster or slower cycle comes from.

- In the locked ring, Adler's picture holds. The ring's own devices keep delivering I_osc, and the injected current, added at a phase angle to it, supplies the extra charge that each node needs to switch earlier or later. The ring's devices therefore draw from the core much as they do when free-running, and the core voltage, fed by a fixed current into its decoupling capacitor, stays where it was.
- In the opened loop there is no injection. The replay forces every stage to switch at the drive frequency, so the ring's own devices must carry the whole of the faster or slower charging from the fixed core current. The core voltage then falls as the drive frequency rises, which slows every stage, and that adds a phase lag that grows with frequency. It is a property of the measurement, not of the locked ring.

Our runs show both. In the locked transient of the tool report, the core stays within a few millivolts of its free-running mean, and the Q check records it at f0 and at the last locked step next to each edge under ideal injection (runs/q_check.md). In the opened loop with the core fed by its current, the q-study in the feasibility runs saw the core move by -7.3 mV per 1% of drive frequency at tt.

### What the earlier definition did

Until this change the core node kept its current source in the opened loop, with an initial condition at the free-running voltage. That gave Q = 4.979 at tt, 3.671 at ss_1v62_125c and 5.000 at ff_1v98_m40c (the tool report of the previous commit), about four times the held-core values of 1.258, 1.298 and 1.184 now in runs/tool_report.md. Every predicted band was therefore about four times too narrow. The tool's proof missed at five of six edges with those figures, while the harmonic generator's uncancelled fundamental also forced the ring far below f0.

A deliberate test bug, tests/faults/free_core.patch, puts the current source back, and the Q check must fail on it.

### An AC run cannot serve

An AC run at the DC operating point cannot serve for this ring. At tt with the core held at 1.158 V, the small-signal loop without the couplers has a gain of 0.21 where its phase closes, at 208 MHz, so the operating point at the inverters' trip point does not describe the oscillation at 1.2 GHz at all. With the couplers, each stage has a negative differential conductance at that point, and the phase never closes near f0. The ring's stages swing from `vss` to the core node and spend little time near the trip point, so the phase slope has to be taken with the real swing. The tool keeps the same extraction of Q from a phase response for both kinds of run, and its test holds it to 3 sqrt(3) / 8 for three single-pole stages, in an AC run and in driven transients.

### Second simulation of Q

`kadlocksizer q-check` injects an ideal sinusoidal current at f0 into stage1_a and its antiphase into stage1_b, at one amplitude and one corner (design/targets.toml), with the harmonic generator at rest on the nodes. It finds both edges with the proof's stepped sweep and bisection, and the implied Q = (I / I_osc)(1 / 2h), where h is the measured half-width as a fraction of f0, must agree with the opened-loop Q within 10%. That catches a factor of 2 in either, and the half-width does not depend on which edge is which.

A step counts as locked when the ring's phase, sampled once per reference period, moves by less than 10 degrees over 16 periods after 12 settling periods. A slow slip cannot pass for lock. By Adler's equation the phase of a ring detuned past its edge by df moves at least at 360 df degrees a second, even where it lingers in the bottleneck, so any step more than 10 / (360 x 40 ns), 0.69 MHz or 0.058% of 1.2 GHz, past an edge drifts by more than 10 degrees in the 16 measured periods. The bracket is refined to 5% of the predicted edge, which is wider than that.

## Checks of the figures

| Figure | Check | Where | Result |
|---|---|---|---|
| f0 | the `ring_free` testbench run on the same netlist, with the harmonic generator at rest added | tests/test_tool_figures.py | within 1% |
| I_osc | charge balance at 195 uA: the charge of one rising swing over the swing gives the node's capacitance, and w0 times that and the fundamental of the node voltage gives the current | tests/test_tool_figures.py | within 25% (109.5 uA against 107.8 uA when first run) |
| Q | three single-pole stages with ideal transconductors, in an AC run and in driven transients, against 3 sqrt(3) / 8 | tests/test_measure.py | within 1% and 2% |
| Q on the real ring | the lock band under 13 uA of ideal injection at f0, at tt | runs/q_check.md | implied 1.220 against 1.258 |
| c | the phase of the free-running ring with 10 uA of DC into both stage-1 nodes, sampled once per period of a reference at f0 / 3, at tt | runs/q_check.md | +3.614% against +3.608% predicted |
| net I0, I1, I3 | curves with a linear path of known slope, where I1 falls by exactly slope times amplitude and I3 and I0 stay as hand-calculated | tests/test_fourier.py | exact |
| spur | a synthetic record with a 400 MHz tone 20 dB under its carrier, and a record one period short, which must fail | tests/test_locked.py | within 0.01 dB |

Series ammeters in the drains would also carry the drains' capacitive currents, which partly cancel the channel current at the fundamental.

I_inj and I_osc are taken at the same single-ended node, so their ratio does not depend on how the two halves are combined.

The free-running ring already carries the harmonic generator at rest, with its drives at their biases, so its rest current is in f0. Only the change of the DC term under drive moves the band's centre, and c is taken with that change alone. The earlier tool injected the whole of I0, which counts the rest current twice. At ss_1v62_125c the rest current is 5.4 uA of the 12.7 uA (runs/tool_report.md).

## Injection through the canceller

The clipper's fundamental is as large as I_osc, and with it the ring is forced rather than pulled: in the first proof it stayed locked 17% below f0 at tt and 30% below at ff_1v98_m40c. The harmonic generator in the tool's decks therefore carries the canceller of the architecture, a complementary transconductor on each stage-1 node whose gates take the opposite side's drive (sizes in design/tripler.toml). Its DC sweep gives the net curve, and the relation uses the net I3. Ideal sources still stand in for the reference buffer's outputs and the canceller's biases until the buffer is drawn.

Because the mirrors' output moves with the swinging node, a canceller matched at the held node does not cancel the running fundamental. The tool therefore also locks the ring at f0 through the harmonic generator, at the smallest and the largest drive in one run, and takes the net I0, I1 and I3 of the channel currents into each stage-1 node over exactly 16 reference periods, with the 400 MHz spur of the stage-3 difference from a coherent FFT of the same window. A window that the record does not cover fails. The report gives the held and the running sets, and the running fundamental against I_osc.

## How Q is measured

The loop is opened at the gates of both stage-1 inverters, which the tool cuts from stage 3 in the ring's own schematic netlist. Each stage-3 node then drives a replica of the stage-1 inverter. The replica's drain follows the real stage-1 node, so its gate sees the same Miller swing, and its source follows the core node, so it takes none of the core current.

The opened gates are driven with the free-running stage-3 waveforms, averaged over the measured periods and replayed at five frequencies from 4% below to 4% above f0. At each frequency the response is the ratio of the fundamentals of the returned stage-3 difference and of the driving difference, over the last 6 of 16 periods. The loop phase closes where that ratio's phase crosses zero, and Q = (w0 / 2) |d phi / d w| there. Because the drive is the ring's own waveform, the phase closes at f0 and the gain there is one, which the report shows as a check of the model.

### The core node is held

In these runs the core node is held by a voltage source at the free-running ring's mean core voltage. The reason lies in where the charge for a faster or slower cycle comes from.

- In the locked ring, Adler's picture holds. The ring's own devices keep delivering I_osc, and the injected current, added at a phase angle to it, supplies the extra charge that each node needs to switch earlier or later. The ring's devices therefore draw from the core much as they do when free-running, and the core voltage, fed by a fixed current into its decoupling capacitor, stays where it was.
- In the opened loop there is no injection. The replay forces every stage to switch at the drive frequency, so the ring's own devices must carry the whole of the faster or slower charging from the fixed core current. The core voltage then falls as the drive frequency rises, which slows every stage, and that adds a phase lag that grows with frequency. It is a property of the measurement, not of the locked ring.

Our runs show both. In the locked transient of the tool report, the core stays within a few millivolts of its free-running mean, and the Q check records it at f0 and at the last locked step next to each edge under ideal injection (runs/q_check.md). In the opened loop with the core fed by its current, the q-study in the feasibility runs saw the core move by -7.3 mV per 1% of drive frequency at tt.

### What the earlier definition did

Until this change the core node kept its current source in the opened loop, with an initial condition at the free-running voltage. That gave Q = 4.979 at tt, 3.671 at ss_1v62_125c and 5.000 at ff_1v98_m40c (the tool report of the previous commit), about four times the held-core values of 1.258, 1.298 and 1.184 now in runs/tool_report.md. Every predicted band was therefore about four times too narrow. The tool's proof missed at five of six edges with those figures, while the harmonic generator's uncancelled fundamental also forced the ring far below f0.

A deliberate test bug, tests/faults/free_core.patch, puts the current source back, and the Q check must fail on it.

### An AC run cannot serve

An AC run at the DC operating point cannot serve for this ring. At tt with the core held at 1.158 V, the small-signal loop without the couplers has a gain of 0.21 where its phase closes, at 208 MHz, so the operating point at the inverters' trip point does not describe the oscillation at 1.2 GHz at all. With the couplers, each stage has a negative differential conductance at that point, and the phase never closes near f0. The ring's stages swing from `vss` to the core node and spend little time near the trip point, so the phase slope has to be taken with the real swing. The tool keeps the same extraction of Q from a phase response for both kinds of run, and its test holds it to 3 sqrt(3) / 8 for three single-pole stages, in an AC run and in driven transients.

### Second simulation of Q

`kadlocksizer q-check` injects an ideal sinusoidal current at f0 into stage1_a and its antiphase into stage1_b, at one amplitude and one corner (design/targets.toml), with the harmonic generator at rest on the nodes. It finds both edges with the proof's stepped sweep and bisection, and the implied Q = (I / I_osc)(1 / 2h), where h is the measured half-width as a fraction of f0, must agree with the opened-loop Q within 10%. That catches a factor of 2 in either, and the half-width does not depend on which edge is which.

A step counts as locked when the ring's phase, sampled once per reference period, moves by less than 10 degrees over 16 periods after 12 settling periods. A slow slip cannot pass for lock. By Adler's equation the phase of a ring detuned past its edge by df moves at least at 360 df degrees a second, even where it lingers in the bottleneck, so any step more than 10 / (360 x 40 ns), 0.69 MHz or 0.058% of 1.2 GHz, past an edge drifts by more than 10 degrees in the 16 measured periods. The bracket is refined to 5% of the predicted edge, which is wider than that.

## Checks of the figures

| Figure | Check | Tool | Check's figure |
|---|---|---|---|
| f0 | the `ring_free` testbench run on the same netlist, with the harmonic generator at rest added, at 250 uA | tests/test_tool_figures.py, within 1% | |
| I_osc | charge balance at 195 uA: the charge of one rising swing over the swing gives the node's capacitance, and w0 times that and the fundamental of the node voltage gives the current | tests/test_tool_figures.py, within 25% | |
| Q | three single-pole stages with ideal transconductors, in an AC run and in driven transients | 3 sqrt(3) / 8 within 1% and 2% | 0.6495 |
| Q on the real ring | the lock band under 13 uA of ideal injection at f0, at tt (`kadlocksizer q-check`, runs/q_check.md) | 1.258 | implied 1.220 |
| c | the phase of the free-running ring with 10 uA of DC into both stage-1 nodes, sampled once per period of a reference at f0 / 3, at tt (runs/q_check.md) | +3.608% | +3.614% |
| net I1, I3, I0 | a curve with a linear path of known slope, where I1 falls by exactly slope times amplitude and I3 and I0 stay as hand-calculated | tests/test_fourier.py | |
| spur | a synthetic record with a 400 MHz tone 20 dB under its carrier, and one a period short, which must fail | tests/test_locked.py | |

Series ammeters in the four drains read 60.3 uA against the channel currents' 100.0 uA on the ring without the clipper, lower as expected from the drains' own capacitive currents. The checks run at tt on the schematic.

The running harmonic currents of the tool report reproduce the transistor-level canceller study of the feasibility runs (19.82 uA of I1 and 12.40 uA of I3 on stage1_a at tt and 0.54 V, against 19.81 uA and 12.41 uA here), which used the same ring, clipper and canceller.

## Band and margin

The predicted band is f0 minus and plus the half-width. Against 1.2 GHz it has two edges, and the tool reports both, because a ring whose f0 is off 1.2 GHz has one narrow side. The sizing carries the margin of the architecture's Lock range section,

    P = (3% + r + c) / (1 - e) x (1 + k)

and reports the shortfall of the narrower side against P.

## What the proof found

The proof (`kadlocksizer proof`, runs/proof.md) drives the ring through the complementary clipper from an ideal sine and finds each edge by a stepped, phase-continuous sweep, with bisection to 5% of the predicted edge. Each step is judged over 16 reference periods after 12 settling periods, which Adler's equation shows to resolve a step 3% past an edge (runs/plan_cases.md). The sweep runs to 4 times the predicted half-width, more than the 1.5 times the architecture asks, so that an edge far from its prediction is still measured and counted as a miss.

With the starting sizes the relation misses at most edges.

- Above f0 the measured edges lie 1.2 to 3.2 times as far out as predicted. Only ss_1v62_125c is within 30%.
- Below f0 the ring stays locked far past any edge of the relation, to -17% at tt and -30% at ff_1v98_m40c, where the sweeps end. There the two stage-1 nodes sit low between the clipper's pulses and each pulse starts the next transition, so the injection drives the ring rather than pulling it. The clipper's fundamental, 86 uA to 147 uA, is as large as the ring's own I_osc, 107 uA to 123 uA, which is no longer the weak injection that the relation assumes.
- The second ring and clipper pair of tests/cases/variant_tripler.toml misses in the same way (runs/variant/proof.md).

The definitions above stay as they were written. The misses are listed in signoff/pending, and the proof fails until a relation derived from theory for a strongly injected, current-starved ring agrees with the sweeps.
