# Front end

The front end turns the 400 MHz reference into the injected currents at the two stage-1 nodes of the ring. It is the reference buffer (`ref_buffer`) and one harmonic generator (`clipper`) on each node, both drawn in xschem from the sizes in design/tripler.toml. This note records the two candidates we drew and ran, how they were judged, and what each missed. No front end has been chosen yet, so the tool still drives the drawn clippers from the ideal stand-in of design/targets.toml.

## Harmonic generator

`clipper` holds, for one stage-1 node, a diode-connected nfet and pfet that clip the top and the bottom of the drive, the nfet and pfet mirrors that copy their currents into the node, and the canceller, a complementary transconductor whose gates take the opposite side's drive.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | |
| `drive_n`, `drive_p` | input | drive of the nfet and the pfet clipping device, each about its own bias |
| `cancel_n`, `cancel_p` | input | gates of the canceller's nfet and pfet, the opposite side's drive about their biases |
| `node` | inout | the stage-1 node |

The mirrors have two fingers that share one drain, which halves the junction that each hangs on the stage-1 node (doc/lock_model.md, The heavier injected node). Candidate A below ran with single-finger mirrors, and design/front_end_limiter.toml keeps them so.

`injector` is the same cell without the canceller, with ports `vdd`, `vss`, `drive_n`, `drive_p` and `node`. The three-phase candidate puts three of them on each stage-1 node.

The tool reads the harmonic generator's netlist in every deck. In the earlier tool the same devices were drawn by a template, with an ideal 2 kOhm in series with each clipping device. That resistance belongs to what drives the clipper, so it now sits in the stand-in, which puts it in series with each clipping device, or in the buffer as its output impedance.

## How a candidate is judged

- The spur of the stage-3 difference, locked at f0 through the buffer, at 0.36 V and 0.44 V of reference at tt, ss_1v62_125c and ff_1v98_m40c. The limit is -20 dBc and we look for 2 dB of margin.
- The band at ss_1v62_125c and 0.36 V against the margin P.
- The running fundamental on each stage-1 node against I_osc.
- The drive into the real clipper and canceller at ss_1v62_125c and 0.36 V, about 0.5 V per side (finding R24). The three-phase candidate switches the clipping devices' currents instead of driving their gates with a sine, so there the voltage at a clipping device is its own gate voltage at the switched current, and what we judge in its place is the third harmonic that the drawn buffer delivers into the real injectors at that corner.
- The drive within 2% of its final amplitude and 0.5 degree of its final phase within 20 ns of the reference's start (finding R26).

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

## Candidate C: three-phase drive

Each stage-1 node takes three injectors whose drives lie 120 degrees apart, and node b's are node a's inverted. The three fundamentals then cancel by symmetry whatever the shape of each injector's current, in the held node and in the swinging one alike, because every pulse meets the node at the same phase of its 1.2 GHz swing. The third harmonics add. The second and fourth harmonics cancel as well, so only multiples of the third remain and no canceller is needed.

The buffer, `ref_buffer_three_phase`, keeps candidate A's input stage, a self-biased inverter on the AC-coupled reference, and splits it into two antiphase squares pulled together by keepers too long to latch while the reference is off. Six passive all-passes, each a resistor from one square and a capacitor from the other, shift the squares by 30, 90 and 150 degrees, which gives the six drives 60 degrees apart. Each drives a `phase_driver`.

- The all-pass wave is coupled onto a limiter that a diode-connected copy biases at its trip point, so that with the reference off every limiter rests there.
- A low-trip and a high-trip inverter read the limiter. At its trip point both read neither high nor low, and every injector is off at rest. The harmonic generator's rest current is therefore zero, so the free-running ring is the same with the reference off and on, apart from the DC term under drive.
- Driven, the limiter's square turns on a long pfet that feeds the nfet clipping device for one half period, and a long nfet that drains the pfet clipping device for the other, and the mirrors copy both into the node.

`make front-end-three-phase` builds it from design/front_end_three_phase.toml and runs `kadlocksizer evaluate` with the three drive phases of design/front_end_three_phase_targets.toml. The tool sweeps each injector's nfet and pfet halves apart at the held node, because this buffer drives them with waveforms of their own, and sums the three injectors under the drives that the buffer run delivers.

### Results of candidate C

All figures come from `make front-end-three-phase` (runs/front_end_three_phase/tool_report.md) on the schematic ring. Currents are in uA.

| Corner | Reference (V) | Spur (dBc) | Running I1, a / b | Running I1 / I_osc | Running I3, a / b | Meets -22 dBc |
|---|---|---|---|---|---|---|
| tt | 0.36 | -32.82 | 2.76 / 4.78 | 0.038 | 20.3 / 21.2 | yes |
| tt | 0.44 | -32.95 | 2.70 / 4.84 | 0.039 | 20.2 / 21.3 | yes |
| ss_1v62_125c | 0.36 | not locked at f0, 474 degrees of drift | 1.93 / 5.81 | 0.043 | 4.8 / 2.5 | no |
| ss_1v62_125c | 0.44 | not locked at f0, 460 degrees of drift | 1.79 / 5.63 | 0.042 | 4.2 / 2.5 | no |
| ff_1v98_m40c | 0.36 | -30.44 | 6.93 / 5.47 | 0.061 | 49.3 / 49.1 | yes |
| ff_1v98_m40c | 0.44 | -30.12 | 6.71 / 5.63 | 0.059 | 49.3 / 49.3 | yes |

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| drive settling (ns) | 10.0 | 20.0 | 7.5 |
| largest drive phase error (degrees) | 9.4 | 21.1 | 11.5 |
| front-end supply at rest (mA) | 0.203 | 0.133 | 0.394 |
| front-end supply driven (mA) | 0.422 | 0.326 | 0.581 |
| held I3 at 0.36 V | 21.1 | 7.1 | 15.4 |
| predicted half-width at 0.36 V | 6.70% | 2.02% | 5.69% |
| margin P | 7.89% | 8.20% | 14.00% |
| centre offset c | -1.02% | -1.22% | +4.91% |

What we read from them:

- Where the ring locks, the symmetry does what it promises. The running fundamental is 0.04 to 0.06 of I_osc against candidate A's 0.10 to 0.42, and the spur meets -20 dBc with 10 to 13 dB to spare with no canceller and no trim. The drive limits, so the spur moves by 0.3 dB or less between the two reference amplitudes.
- The injected current follows the supply and the process. The long switching devices run at the full supply, so the held I3 at 0.36 V falls from 21.1 uA at tt to 7.1 uA at ss_1v62_125c and the running I3 there to 2.5 to 4.8 uA, and the ring does not lock at f0 at either amplitude. At ff_1v98_m40c the running I3 is 49 uA.
- The nfet and pfet halves do not balance over the corners. Their net DC is -2.7 uA at tt but +13.9 uA at ff_1v98_m40c, which moves the centre by +4.9% there.
- Node b keeps 1.7 to 3 times node a's running fundamental at tt and ss_1v62_125c. Its drives pass the splitter's second inverter, and the largest drive phase error is 9.4 degrees at tt and 21.1 degrees at ss_1v62_125c, measured on the voltages at the nfet clipping devices, which the switching distorts.
- The drive settles within 20 ns at every corner, at ss_1v62_125c only just. The front end draws 0.42 mA at tt, inside the 0.6 mA that the budget gives the buffer and the harmonic generator together, and 0.58 mA at ff_1v98_m40c.

The same cells with the ideal stand-in of three sines 120 degrees apart in place of the buffer (`kadlocksizer evaluate --targets design/front_end_three_phase_targets.toml --netlist build/front_end_three_phase/ring.spice --clipper-netlist build/front_end_three_phase/injector.spice`, runs/front_end_three_phase/stand_in/tool_report.md) leave a spur of -108 to -137 dBc at the three corners, no measurable spur at all. The injectors there were driven by sines through the stand-in's resistance, whose running I3 of 3.0 to 7.5 uA is far below the held 25.1 to 52.5 uA. We have not found why, and the relation uses the held figure.

We tried the phase drivers in three forms before this one, in transient runs of the buffer into held nodes from scripts that were not kept, at tt and for the last form also at ss_1v62_125c and ff_1v98_m40c. Drivers that switched the clipping devices from the limiter directly left the injectors on at rest, with up to 73 uA of net DC into each node, and the two nodes' injectors in different states when the splitter latched. Drivers that read the all-pass wave with skewed inverters, with no limiter, rested off but turned the wave's amplitude into timing and left 6.7 to 10.1 uA of fundamental. A weak bias current that held each clipping device near its threshold sped its turn-on but set a rest current of 11 to 69 uA into each node that changed with the corner.

## What was not run

- The 60-degree drive through two matched all-passes. It was not drawn, because finding R23 leaves each node its whole fundamental under that drive, which the three-phase drive removes.
- A three-phase driver whose switched currents come from a reference that follows the ring in place of long devices at the full supply. That is the change the ss_1v62_125c figures ask for. The core-current DAC needs such a reference anyway (the architecture's Core-current DAC section), and a copy of it could bias the drivers. A single current shared by each injector's two halves would also hold their net DC. Neither was drawn.
- No canceller strength other than the one in design/front_end_limiter.toml, and no lock edges through either buffer.
- No mismatch, no sf or fs corner, and no extracted parasitics.

## Decision

Neither candidate is chosen. Candidate A misses the spur at tt and ff_1v98_m40c. Candidate C meets it with margin at tt and ff_1v98_m40c but does not lock at f0 at ss_1v62_125c, and its centre moves by +4.9% at ff_1v98_m40c. The tool keeps the stand-in as its default drive, and signoff/pending lists the front end with these figures.
