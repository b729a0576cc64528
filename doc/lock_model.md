# Lock-range model

The sizing tool predicts the lock band of the ring from three measurements at each corner and the relation of Adler as the D-band synthesis paper states it (section III),

    half-width = (I_inj / I_osc) (f0 / 2Q)

This note fixes what each symbol means in the tool. It was written before any comparison with transient sweeps existed, and the definitions are not fitted to those sweeps.

## Why the relation holds for a ring

An oscillator keeps running where its loop phase closes. An injected current adds to the current that the oscillator's own devices deliver to a node, and the sum has a phase that differs from the oscillator's own current by an angle of at most asin(I_inj / I_osc) when the two are perpendicular. The loop can only absorb that extra phase by moving its frequency along the slope of its open-loop phase, and the slope defines Q as Q = (w0 / 2) |d phi / d w|. The largest frequency offset that still closes the loop is therefore (w0 / 2Q) tan(asin(I_inj / I_osc)), which is (I_inj / I_osc)(w0 / 2Q) for a weak injection.

Nothing in this argument needs a tank. It needs a node where the injection and the oscillator's own current add, the amplitude of each at the oscillation frequency, and the phase slope of the loop through that node.

## Definitions

| Symbol | Definition in the tool |
|---|---|
| f0 | free-running frequency of the ring at the core current, from a transient of the ring alone, over whole periods after it has settled |
| I_osc | amplitude of the fundamental, at f0, of the current that the oscillator's own devices deliver to one stage-1 node, taken from the same transient |
| I_inj | amplitude of the third harmonic of the net current that the harmonic generator injects into the same stage-1 node, from its transfer curve under a sine of the drive amplitude |
| Q | (w0 / 2) \|d phi / d w\| of the opened loop, at the frequency w0 where its phase closes |

I_osc counts every device whose drain is the stage-1 node of one ring: the ring's stage-1 inverter and the coupler inverter that drives that node from the other ring. Both are part of the oscillator, and both set the node's phase in the free-running ring. It does not count the injection, the reset devices, which are off, or the dummies. The tool takes the channel current of each of these devices as the model computes it, and the fundamental from a Fourier sum over a whole number of periods.

The channel current is the one that belongs in the relation. In the oscillator of the paper, I_osc is the current that the active devices deliver into the tank, and the tank holds every capacitance of the node, the devices' own junctions and overlaps among them. In the ring the node's capacitance plays the tank's part. I_inj is measured the same way, as the channel current of the injecting mirrors into a node held at a fixed voltage. Series ammeters in the drains would also carry the drains' capacitive currents, which partly cancel the channel current at the fundamental.

I_inj and I_osc are taken at the same single-ended node, so their ratio does not depend on how the two halves are combined.

## How Q is measured

The loop is opened at the gates of both stage-1 inverters, which the tool cuts from stage 3 in the ring's own schematic netlist. Each stage-3 node then drives a replica of the stage-1 inverter. The replica's drain follows the real stage-1 node, so its gate sees the same Miller swing, and its source follows the core node, so it takes none of the core current. The core node is fed by the same current as in the free-running ring and keeps the ring's own decoupling capacitor, so the core voltage settles as it would in the locked ring.

The opened gates are driven with the free-running stage-3 waveforms, averaged over the measured periods and replayed at five frequencies from 4% below to 4% above f0. At each frequency the response is the ratio of the fundamentals of the returned stage-3 difference and of the driving difference, over the last 6 of 16 periods. The loop phase closes where that ratio's phase crosses zero, and Q = (w0 / 2) |d phi / d w| there. Because the drive is the ring's own waveform, the phase closes at f0 and the gain there is one, which the report shows as a check of the model.

An AC run at the DC operating point cannot serve for this ring. At tt with the core held at 1.158 V, the small-signal loop without the couplers has a gain of 0.21 where its phase closes, at 208 MHz, so the operating point at the inverters' trip point does not describe the oscillation at 1.2 GHz at all. With the couplers, each stage has a negative differential conductance at that point, and the phase never closes near f0. The ring's stages swing from `vss` to the core node and spend little time near the trip point, so the phase slope has to be taken with the real swing. The tool keeps the same extraction of Q from a phase response for both kinds of run, and its test holds it to 3 sqrt(3) / 8 for three single-pole stages, in an AC run and in driven transients.

## Checks of the figures

| Figure | Check | Tool | Check's figure |
|---|---|---|---|
| f0 | the `ring_free` testbench run on the same netlist, with the clipper at rest added, at 250 uA | 1.4056 GHz | 1.4055 GHz |
| I_osc | charge balance at 195 uA: the charge of one rising swing over the swing gives the node's capacitance, 22.3 fF, and w0 times that and the fundamental of the node voltage, 0.669 V, gives the current | 109.5 uA | 107.8 uA |
| Q | three single-pole stages with ideal transconductors, in an AC run and in driven transients | 3 sqrt(3) / 8 within 1% and 2% | 0.6495 |

Series ammeters in the four drains read 60.3 uA against the channel currents' 100.0 uA on the ring without the clipper, lower as expected from the drains' own capacitive currents. The checks run at tt on the schematic.

These are the tests in tests/test_tool_figures.py and tests/test_measure.py.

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
