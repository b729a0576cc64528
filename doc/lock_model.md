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

I_osc counts every device whose drain is the stage-1 node of one ring: the ring's stage-1 inverter and the coupler inverter that drives that node from the other ring. Both are part of the oscillator, and both set the node's phase in the free-running ring. It does not count the injection, the reset devices, which are off, or the dummies. The tool takes each drain current through a zero-volt source in its own copy of the ring, and the fundamental from a Fourier sum over a whole number of periods.

I_inj and I_osc are taken at the same single-ended node, so their ratio does not depend on how the two halves are combined.

Q is taken on the pseudo-differential loop opened at the gates of both stage-1 inverters. The opened gates are driven in antiphase, and each stage-3 node is loaded with a replica of the stage-1 input that it drives in the closed ring. The core node is held at its mean voltage in the free-running transient at the same core current, and every stage sits at its own DC operating point, which a large inductor closes at DC only. The loop phase closes where the phase of the differential return equals that of the drive.

## Band and margin

The predicted band is f0 minus and plus the half-width. Against 1.2 GHz it has two edges, and the tool reports both, because a ring whose f0 is off 1.2 GHz has one narrow side. The sizing carries the margin of the architecture's Lock range section,

    P = (3% + r + c) / (1 - e) x (1 + k)

and reports the shortfall of the narrower side against P.
