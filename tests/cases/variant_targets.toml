# Inputs to the sizing tool for the variant of tests/cases/variant_tripler.toml, whose stand-in drive is
# biased at 0.40 V through 3 kOhm. Otherwise as design/targets.toml.

[tool]
kit = "sky130A"
corners_file = "signoff/tripler.limits.toml"
corners = ["tt", "ss_1v62_125c", "ff_1v98_m40c"]
workers = 3

[ring]
frequency = 1.2e9
# Gates of the level shifter's input pair on each stage-3 node.
stage3_load = 2e-15
# First probe of the search for the core current that gives the frequency above.
first_current = 250e-6
# The search stops at this distance from the frequency, or fails after the probes run out.
tolerance = 0.002
probes = 6

[drive]
# Drive phases of the harmonic generator: 1 for a clipper with its canceller on each node, 3 for three
# injectors on each node driven 120 degrees apart.
phases = 1
# The reference is a sine about this DC level from this source resistance.
reference_dc = 0.9
source_resistance = 50.0
# Without a buffer netlist the tool drives the clippers with ideal sines of this gain times the reference
# about these biases, the pfet biases measured down from vdd, each clipping device through this series
# resistance. They stand in for the reference buffer until its front end is chosen.
buffer_gain = 1.5
stand_in_resistance = 3000.0
drive_n_bias = 0.40
drive_p_bias = 0.40
cancel_n_bias = 0.9
cancel_p_bias = 1.3
smallest_reference = 0.36
largest_reference = 0.44

[margin]
edge = 0.03
residual = 0.01
tool_error = 0.30
extraction_narrowing = 0.10

# Second simulations of Q and of the centre offset, at one corner
[check]
corner = "tt"
# Ideal sinusoidal current at f0 into each stage-1 node, in antiphase
injection = 13e-6
# Known DC current into each stage-1 node
dc_current = 10e-6
