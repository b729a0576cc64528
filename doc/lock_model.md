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
| I_inj | amplitude of the third harmonic of the net current that the harmonic generator injects into the same stage-1 node, from its DC transfer into a node held at the stage's mean voltage under the drive waveforms that the reference buffer delivers, or under a sine of the drive amplitude from the stand-in |
| Q | (w0 / 2) \|d phi / d w\| of the opened loop with its core node held at the free-running mean voltage, at the frequency w0 where its phase closes |
| c | fractional shift of the free-running frequency when the change of the net DC term under drive, I0 less the rest current, flows into both stage-1 nodes |

I_osc counts every device whose drain is the stage-1 node of one ring: the ring's stage-1 inverter and the coupler inverter that drives that node from the other ring. Both are part of the oscillator, and both set the node's phase in the free-running ring. It does not count the injection, the reset devices, which are off, or the dummies. The tool takes the channel current of each of these devices as the model computes it, and the fundamental from a Fourier sum over a whole number of periods.

The channel current is the one that belongs in the relation. In the oscillator of the paper, I_osc is the current that the active devices deliver into the tank, and the tank holds every capacitance of the node, the devices' own junctions and overlaps among them. In the ring the node's capacitance plays the tank's part. I_inj is measured the same way, as the channel current of the injecting mirrors into a node held at a fixed voltage. Series ammeters in the drains would also carry the drains' capacitive currents, which partly cancel the channel current at the fundamental.

I_inj and I_osc are taken at the same single-ended node, so their ratio does not depend on how the two halves are combined.

The free-running ring already carries the harmonic generator at rest, with its drives at their biases, so its rest current is in f0. Only the change of the DC term under drive moves the band's centre, and c is taken with that change alone. The earlier tool injected the whole of I0, which counts the rest current twice. With the single-phase clipper and the stand-in, the rest current at ss_1v62_125c was 5.4 uA of the 12.7 uA (runs/tool_report.md at commit 0857f4a). The three-phase front end holds its idle clipping devices just off, and its rest current is under 0.2 uA.

## Injection through the canceller

This section describes the single-phase clipper, the design's harmonic generator until the three-phase front end was chosen (doc/front_end.md), which the tool's second ring in tests/cases keeps. The three-phase front end needs no canceller, because its three injectors on each node cancel the fundamental by symmetry.

The clipper's fundamental is as large as I_osc, and with it the ring is forced rather than pulled: in the first proof it stayed locked 17% below f0 at tt and 30% below at ff_1v98_m40c. The harmonic generator in the tool's decks therefore carries the canceller of the architecture, a complementary transconductor on each stage-1 node whose gates take the opposite side's drive (sizes in design/tripler.toml). Its DC sweep gives the net curve, and the relation uses the net I3. In the second ring the harmonic generator is the drawn `clipper` cell, driven by the stand-in's ideal sines.

Because the mirrors' output moves with the swinging node, a canceller matched at the held node does not cancel the running fundamental. The tool therefore also locks the ring at f0 through the harmonic generator, at the smallest and the largest drive in one run, and takes the net I0, I1 and I3 of the channel currents into each stage-1 node over exactly 16 reference periods, with the 400 MHz spur of the stage-3 difference from a coherent FFT of the same window. A window that the record does not cover fails. The report gives the held and the running sets, and the running fundamental against I_osc.

## How Q is measured

The loop is opened at the gates of both stage-1 inverters, which the tool cuts from stage 3 in the ring's own schematic netlist. Each stage-3 node then drives a replica of the stage-1 inverter. The replica's drain follows the real stage-1 node, so its gate sees the same Miller swing, and its source follows the core node, so it takes none of the core current.

The opened gates are driven with the free-running stage-3 waveforms, averaged over the measured periods and replayed at five frequencies from 4% below to 4% above f0. At each frequency the response is the ratio of the fundamentals of the returned stage-3 difference and of the driving difference, over the last 6 of 16 periods. The loop phase closes where that ratio's phase crosses zero, and Q = (w0 / 2) |d phi / d w| there. Because the drive is the ring's own waveform, the phase closes at f0 and the gain there is one, which the report shows as a check of the model.

### The core node is held

In these runs the core node is held by a voltage source at the free-running ring's mean core voltage. The reason lies in where the charge for a faster or slower cycle comes from.

- In the locked ring, Adler's picture holds. The ring's own devices keep delivering I_osc, and the injected current, added at a phase angle to it, supplies the extra charge that each node needs to switch earlier or later. The ring's devices therefore draw from the core much as they do when free-running, and the core voltage, fed by a fixed current into its decoupling capacitor, stays where it was.
- In the opened loop there is no injection. The replay forces every stage to switch at the drive frequency, so the ring's own devices must carry the whole of the faster or slower charging from the fixed core current. The core voltage then falls as the drive frequency rises, which slows every stage, and that adds a phase lag that grows with frequency. It is a property of the measurement, not of the locked ring.

Our runs show both at tt. Under 13 uA of ideal injection the locked ring's core sat at 1.1847 V at f0, 1.1818 V at the last locked step below (-4.26%) and 1.1838 V at the last locked step above (+4.14%), against a free-running mean of 1.1822 V (runs/q_check.md, with the three-phase front end at rest). In the opened loop with the core fed by its current, it moved from 1.2008 V at -4% to 1.1427 V at +4%, -7.3 mV for each 1% of drive frequency (the run with the fault below, on the template clipper of the previous part).

### What the earlier definition did

Until this change the core node kept its current source in the opened loop, with an initial condition at the free-running voltage. That gave Q = 4.979 at tt, 3.671 at ss_1v62_125c and 5.000 at ff_1v98_m40c in the tool report of the previous commit. The held core gave 1.258, 1.298 and 1.184 on the same ring and template clipper, so the earlier Q was 2.8 to 4.2 times too high and every predicted band as much too narrow. The tool's first proof missed at five of six edges with those figures, while the harmonic generator's uncancelled fundamental also forced the ring far below f0.

A deliberate test bug, tests/faults/free_core.patch, puts the current source back. In a copy with it applied, `kadlocksizer q-check` gave Q = 4.975 at tt with the template clipper, and failed. Its predicted band is four times too narrow, so neither edge is reached within the sweep's cap and the check fails as unfinished rather than on the comparison. A Q wrong by a factor of 2 either way is reached within the cap and fails on the comparison.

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
| Q on the real ring | the lock band under 13 uA of ideal injection at f0, at tt | runs/q_check.md | implied 1.127 against 1.267, -11.1%, a miss (below) |
| c | the phase of the free-running ring with 10 uA of DC into both stage-1 nodes, sampled once per period of a reference at f0 / 3, at tt | runs/q_check.md | +3.590% against +3.592% predicted |
| net I0, I1, I3 | curves with a linear path of known slope, where I1 falls by exactly slope times amplitude and I3 and I0 stay as hand-calculated | tests/test_fourier.py | exact |
| spur | a synthetic record with a 400 MHz tone 20 dB under its carrier, and a record one period short, which must fail | tests/test_locked.py | within 0.01 dB |

Series ammeters in the four drains read 60.3 uA against the channel currents' 100.0 uA on the ring without the clipper, lower as expected from the drains' own capacitive currents. The checks run at tt on the schematic.

The running harmonic currents of the tool report reproduce the transistor-level canceller study of the feasibility runs (19.82 uA of I1 and 12.40 uA of I3 on stage1_a at tt and 0.54 V, against 19.81 uA and 12.41 uA here), which used the same ring, clipper and canceller (runs/tool_report.md at commit 0857f4a).

## Band and margin

The predicted band is f0 minus and plus the half-width. Against 1.2 GHz it has two edges, and the tool reports both, because a ring whose f0 is off 1.2 GHz has one narrow side. The sizing carries the margin of the architecture's Lock range section,

    P = (3% + r + c) / (1 - e) x (1 + k)

and reports the shortfall of the narrower side against P.

## How the proof runs

The proof (`kadlocksizer proof`, runs/proof.md) drives the ring through the harmonic generator from the reference buffer's netlist at the corner's own reference amplitude, or from an ideal sine of the corner's own drive with `--stand-in`, and finds each edge by a stepped, phase-continuous sweep from the predicted centre. Each step is judged over 16 reference periods after 12 settling periods. A first run steps to 1.5 times the predicted edge, and a second goes on to 3 times it only while the ring is still locked, so a sweep stops soon after its first unlocked step. A sweep that ends locked at the cap is unfinished and fails.

The cap is 3 times the predicted edge's distance from f0, or 3 times the predicted half-width from the predicted centre where that reaches further. The second form matters where the centre lies well off f0. At ss_1v62_125c the single-phase design's band was predicted at +2.22% plus or minus 5.85%. With Q doubled its lower edge was predicted at -0.70%, a cap of 3 times that stops at -2.1%, and our first signoff run saw the patched proof end there unfinished instead of on the comparison, short of the true edge at -4.40%. The bracket is then refined by bisection to 5% of the predicted edge, and the comparison uses its midpoint.

- Each predicted edge's distance from f0 must agree with the measured one within 30%. A miss prints a line that ends "over the 30% limit".
- Where the measured band's centre lies more than a tenth of its half-width from f0, the predicted centre must lie on the same side.
- The command stops at its first miss, so a patched copy costs about one edge. `--keep-going` finishes every edge, for the report.

With Q doubled the predicted half-width halves, and a cap of 3 times it still reaches a true edge that lies within 1.5 times the clean prediction. The doubled-Q column of the report therefore comes from the clean run's measured edges.

## What the proof found

### Through the three-phase front end

The design's harmonic generator is three `injector` cells on each stage-1 node, driven by the drawn three-phase buffer (doc/front_end.md). Through them the relation misses every lower edge, and the upper edges pass.

| Corner | Below, measured | Below, error | Above, measured | Above, error | Measured centre | Predicted centre |
|---|---|---|---|---|---|---|
| tt | -19.644% | 45.2% | +11.552% | 14.1% | -4.046% | -0.041% |
| ss_1v62_125c | -13.469% | 31.4% | +7.677% | 18.0% | -2.896% | -0.444% |
| ff_1v98_m40c | -20.126% | 36.9% | +15.715% | 1.5% | -2.206% | +0.388% |

- The measured half-widths, 15.60%, 10.57% and 17.92%, lie 8% to 19% above the predicted ones. What misses is the centre, 2.2% to 4.0% below f0 in every case, against a prediction within 0.5% of it. At ff_1v98_m40c the centre rule misses as well, since the prediction lies on the other side of f0.
- Under 13 uA of ideal sinusoidal injection at tt the same ring and front end at rest lock from -4.317% to +4.198% (runs/q_check.md), a band centred within 0.1% of f0. The shift therefore comes with the real injection and not with the ring or the front end's load.
- The injectors' currents in the locked ring differ from those into the held node. The running I3 is 0.36 to 0.44 of the held I3, the running net DC is 14 to 24 uA against under 1.3 uA held, and an nfet mirror sinks 1 to 8 uA while its node sits near `vss` against 55 uA with the node high (the tool report of the front end before it was redrawn with its input buffer, which the proof ran through). A net DC of that sign would raise the centre, not lower it, so the DC alone does not explain the shift.
- A replay of the held-node current through ideal current sources into the same ring at tt, with the front end at rest, locked from about -16.5% to +15.5% of f0 in steps of 1%, and the replay of its third harmonic alone from about -16.5% to +14.5%. Both are centred within 1% of f0 and about as wide as the measured band. The harmonics above the third therefore do not move the centre, and what does is the injectors' dependence on the swinging node, which the held node does not see. That replay ran from a script outside the repository, which was not kept. We have no model of that dependence in the tool yet, and the miss stays listed in signoff/pending (`kadlocksizer:tool:proof_three_phase`).
- The ring itself locks well beyond 3% on both sides at every corner through the drawn front end.

Until the planted tool faults can run on a design that the proof passes, they run the proof and the Q check on the tool's second ring of tests/cases.

### With the single-phase clipper

Until the three-phase front end was chosen the harmonic generator was the drawn `clipper` cell, whose devices carry the drain and source areas of the kit's symbols, driven by the ideal stand-in of design/targets.toml. Its mirrors had two fingers that share one drain (below). With it the relation held within 30% at all six edges of the design and of the variant in tests/cases, at tt, ss_1v62_125c and ff_1v98_m40c (runs/proof.md at commit 0857f4a and runs/variant/proof.md).

| Ring | tt below | tt above | ss below | ss above | ff below | ff above |
|---|---|---|---|---|---|---|
| design, measured | -7.404% | +6.959% | -3.502% | +5.986% | -12.582% | +12.898% |
| design, error | 7.8% | 1.6% | 29.6% | 15.1% | 1.4% | 29.9% |
| variant, measured | -7.364% | +8.701% | -3.091% | +7.071% | -13.748% | +14.687% |
| variant, error | 4.9% | 1.5% | 7.6% | 14.7% | 4.8% | 7.7% |

- Two edges of that design passed with almost nothing to spare. At ss_1v62_125c below the centre does most of it: the net DC term under drive moves the free-running ring by +2.18%, while the measured band's centre lies at +1.24%, and the lower edge lies only 3.5% from f0. At ff_1v98_m40c above the predicted half-width of 11.17% falls short of the measured 12.74%, and the predicted centre of -1.24% lies on the other side of a measured +0.16%, which the centre rule does not judge because it is within a tenth of the half-width.
- The doubled-Q column misses by 29.7% to 1230% at the design's edges. At ss_1v62_125c above it stays just inside the limit, and the patched copy fails at tt below, its first edge.
- The first proof, with the open core and without the canceller, missed at five of six edges. The proof with the template clipper, whose devices had no junction areas, passed at all twelve edges. The drawn cell with single-finger mirrors missed at ss_1v62_125c below by 30.6%. All three tables are in the history of runs/proof.md.

### The heavier injected node

The Q check with the drawn cell of single-finger mirrors gave an implied Q of 1.098 against 1.270 from the opened loop at tt, 13.5% apart, a miss. The drain junctions of the clipper's mirrors and canceller added about 5 fF to each stage-1 node, against the node's 22 fF. They raised I_osc from 118.35 uA to 135.06 uA and the core current for 1.2 GHz from 206.2 uA to 219.9 uA, while the band under 13 uA of ideal injection narrowed only from 4.50% to 4.38%. We ran the check on copies of the netlists to find where the relation breaks.

| Case, at tt | Implied Q | Opened-loop Q | Apart |
|---|---|---|---|
| clipper's drain and source areas stripped | 1.220 | 1.258 | -3.0% |
| single-finger clipper as drawn | 1.098 | 1.270 | -13.5% |
| stripped clipper and a plain 5 fF on each stage-1 node | 1.073 | 1.274 | -15.8% |
| stripped clipper and 5 fF on each stage-2 and stage-3 node as well | 1.255 | 1.275 | -1.5% |
| stripped clipper and 5 fF on each stage-2 node only | 1.321 | 1.280 | +3.2% |
| mirrors and canceller with two fingers | 1.188 | 1.263 | -5.9% |
| the design, two-finger mirrors and the canceller re-solved | 1.155 | 1.263 | -8.6% |

The relation misses when the injected node is heavier than the others, and it holds when the ring is loaded evenly or when a node other than the injected one is heavier. The opened loop's Q therefore follows an uneven ring, and what fails is I_osc as the channel current at a heavier injected node, which grows with that node's capacitance while the band barely moves. We have no definition from theory yet that follows it. Two readings were tried and dropped. A replay of the opened loop that kept each edge's own duration, from a script outside the repository that was not kept, gave Q = 1.48 with and without the 5 fF. The ring devices' current at the node's mid-swing crossing grew by 14% with the 5 fF, against 5% for the I_osc that the band implies. A third trial, the channel current that the stage-1 devices deliver into their node held at its mean voltage while their gates replay the free-running waveforms, came out 2.5 to 2.7 times the I_osc that the band implies, and its ratio to it still moved by 9% across the cases above.

The single-phase design therefore kept the stage-1 node light. The mirrors of the harmonic generator had two fingers that share one drain, which halves the junction that each hangs on the node, and the canceller's widths were solved again for a null at the held node with them. That brought the check to -8.6%, inside the 10% limit but not far from it.

The three-phase front end hangs three injectors' mirrors on each stage-1 node, two fingers each, with 16.2 um of mirror width against the single-phase clipper's 9.2 um of mirrors and 2.65 um of canceller. With it `make q-check` gives an implied Q of 1.127 against 1.267, -11.1%, and misses again (runs/q_check.md). The weakness of the relation stays listed in signoff/pending (`kadlocksizer:tool:heavy_injected_node`).

The single-phase figures come from `kadlocksizer proof --workers 3 --keep-going`, `make proof-variant` and `make q-check` at commit 0857f4a, and the three-phase ones from `kadlocksizer proof --keep-going --workers 5` and `make q-check`, whose tables are runs/proof.md, runs/variant/proof.md and runs/q_check.md. The cases of the table were run with `kadlocksizer q-check` on copies made in build/. The stripped clipper had its ad, as, pd, ps, nrd and nrs parameters deleted with sed (`--clipper-netlist build/nojunction/clipper.spice`). The 5 fF capacitors were added with `Cextra` lines inside the copy's clipper subcircuit (build/lincap/clipper.spice) or inside a copy of the ring's subcircuit from each stage-2 and stage-3 node (build/allcap/ring.spice) or from each stage-2 node (build/s2cap/ring.spice) to vss, given with `--netlist`. The two-finger trial set nf=2 on the four devices of a copy of the single-finger clipper (build/fingers/clipper.spice). The held-node trial was a script outside the repository that replayed the saved free-running waveforms of the first four cases.
