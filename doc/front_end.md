# Front end

The front end turns the 400 MHz reference into the injected currents at the two stage-1 nodes of the ring. It is the reference buffer (`ref_buffer`) and one harmonic generator (`clipper`) on each node, both drawn in xschem from the sizes in design/tripler.toml. This note records the first candidate we drew and ran, how it was judged, and what it missed. No front end has been chosen yet, so the tool still drives the drawn clippers from the ideal stand-in of design/targets.toml.

## Harmonic generator

`clipper` holds, for one stage-1 node, a diode-connected nfet and pfet that clip the top and the bottom of the drive, the nfet and pfet mirrors that copy their currents into the node, and the canceller, a complementary transconductor whose gates take the opposite side's drive.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | |
| `drive_n`, `drive_p` | input | drive of the nfet and the pfet clipping device, each about its own bias |
| `cancel_n`, `cancel_p` | input | gates of the canceller's nfet and pfet, the opposite side's drive about their biases |
| `node` | inout | the stage-1 node |

The mirrors have two fingers that share one drain, which halves the junction that each hangs on the stage-1 node (doc/lock_model.md, The heavier injected node). Candidate A below ran with single-finger mirrors, and design/front_end_limiter.toml keeps them so.

The tool reads this cell's netlist in every deck. In the earlier tool the same devices were drawn by a template, with an ideal 2 kOhm in series with each clipping device. That resistance belongs to what drives the clipper, so it now sits in the stand-in, which puts it in series with each clipping device, or in the buffer as its output impedance.

## Candidate A: limiting buffer

The reference is AC-coupled through a MIM capacitor into a self-biased inverter, whose feedback resistor holds it at its trip point. Driver inverters follow it, one on side a and two on side b, and weak cross-coupled inverters pull the two outputs into antiphase. The drivers swing from rail to rail, so the drive follows vdd and not the reference amplitude, and it settles with no loop. An RC low-pass on each side rounds the square, and coupling capacitors carry it to the clipping devices and to the other side's canceller. Every input is biased through a resistor from a decoupled divider of vdd, so no ideal element and no outside bias remain.

The drive that follows vdd was chosen because the canceller study in the feasibility runs found the best drive for a fixed canceller near 0.54 V at ss_1v62_125c, 0.60 V at tt and 0.66 V at ff_1v98_m40c, nearly in proportion to the supply.

`make front-end` builds this candidate from design/front_end_limiter.toml and runs `kadlocksizer evaluate` with `--buffer-netlist`. That file differs from the design only in the harmonic generator, with mirrors three times as wide and the canceller 2.25 times, because the coupled drive self-biases the clipping devices toward class C and gave about a third of the stand-in's I3 at the design's widths.

## How a candidate is judged

- The spur of the stage-3 difference, locked at f0 through the buffer, at 0.36 V and 0.44 V of reference at tt, ss_1v62_125c and ff_1v98_m40c. The limit is -20 dBc and we look for 2 dB of margin.
- The band at ss_1v62_125c and 0.36 V against the margin P.
- The running fundamental on each stage-1 node against I_osc.
- The drive into the real clipper and canceller at ss_1v62_125c and 0.36 V, about 0.5 V per side (finding R24).
- The drive within 2% of its final amplitude and 0.5 degree of its final phase within 20 ns of the reference's start (finding R26).

## Results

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

## What was not run

- The 60-degree drive through two matched all-passes and the three-phase drive. Neither was drawn, so only one of the architecture's candidates, and that one without an amplitude loop, has been evaluated.
- No canceller strength other than the one in design/front_end_limiter.toml, and no lock edges through the buffer.
- No mismatch, no sf or fs corner, and no extracted parasitics.

## Decision

Candidate A is not chosen. The tool keeps the stand-in as its default drive, and signoff/pending lists the front end with these figures.
