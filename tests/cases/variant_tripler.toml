# A second ring and clipper pair, sized differently from design/tripler.toml, for the tool's proof.

[ring]
length = 0.15

[ring.inverter]
nfet_width = 3.2
pfet_width = 6.4
fingers = 2

[ring.coupler]
nfet_width = 0.8
pfet_width = 1.6
fingers = 1

[ring.core_switch]
nfet_width = 2.0
fingers = 1

# The hold pfet is long and narrow because it fights the ring's stage-1 pfets during reset.
[ring.hold]
nfet_width = 1.0
pfet_width = 0.42
pfet_length = 0.5

[ring.enable_inverter]
nfet_width = 1.0
pfet_width = 2.0

[ring.decap]
nfet_width = 5.0
nfet_length = 4.0

# HARMONIC GENERATOR
[clipper.clip]
nfet_width = 1.0
pfet_width = 2.0
length = 0.15

[clipper.mirror]
nfet_width = 3.0
pfet_width = 7.0
fingers = 2

# Canceller widths solved at tt and 0.60 V of drive for zero net DC and fundamental at the held node, from
# the tool's DC sweep with the two-finger mirrors, and checked there on the drawn widths (0.01 uA and 0.02 uA
# left).
[clipper.cancel]
nfet_width = 1.015
pfet_width = 2.805
length = 1.0
fingers = 1

# REFERENCE BUFFER
# As the design's, with the clipping devices biased at 0.40 V from vss and vdd. The variant's proof uses
# the stand-in drive of tests/cases/variant_targets.toml.
[buffer]
length = 0.15

[buffer.input]
cap_side = 10.0
feedback_length = 20.0

[buffer.gain]
nfet_width = 2.0
pfet_width = 4.0

[buffer.driver]
nfet_width = 4.0
pfet_width = 8.0

[buffer.coupler]
nfet_width = 0.5
pfet_width = 1.0

[buffer.filter]
resistor_length = 2.5
cap_side = 8.0

[buffer.coupling]
cap_side = 22.0
resistor_length = 3.5

[buffer.bias]
decap_side = 20.0
clip_n_top = 77.8
clip_n_bottom = 22.2
clip_p_top = 22.2
clip_p_bottom = 77.8
cancel_n_top = 50.0
cancel_n_bottom = 50.0
cancel_p_top = 72.2
cancel_p_bottom = 27.8
