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

# The drive stands in for the reference buffer's two outputs, one biased for each clipping device,
# until the buffer is drawn.
[clipper.clip]
nfet_width = 1.0
nfet_length = 0.15
pfet_width = 2.0
pfet_length = 0.15

[clipper.mirror]
nfet_width = 3.0
pfet_width = 7.0

# Canceller widths solved at tt and 0.60 V of drive for zero net DC and fundamental at the held node, from
# the tool's DC sweep, and checked there on the drawn widths (0.00 uA and 0.38 uA left).
[clipper.cancel]
nfet_width = 1.21
pfet_width = 3.248
length = 1.0

[clipper.drive]
resistance = 3000.0
nfet_bias = 0.40
pfet_bias = 0.40
cancel_nfet_bias = 0.9
cancel_pfet_bias = 1.3
