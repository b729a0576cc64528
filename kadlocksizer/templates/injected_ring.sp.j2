ring injected through the complementary clipper, stepped reference, {{ corner.name }}
{{ header }}
{% include "clipper.sp.j2" %}
.include {{ netlist }}

* SUPPLIES, ENABLE AND CORE CURRENT
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})
Icore vdd core pwl(0 0 1n 0 1.05n {{ core_current }})

* REFERENCE
* A piecewise-linear phase into a sine, so that every frequency step is phase-continuous.
* The buffer's two outputs are in antiphase, each biased for its clipping device.
Vphase phase 0 pwl({{ phase }})
Bsignal signal 0 v = {{ amplitude }} * sin(v(phase))
Bsource_na source_na 0 v = {{ clipper["drive.nfet_bias"] }} + v(signal)
Bsource_pa source_pa 0 v = {vdd} - {{ clipper["drive.pfet_bias"] }} + v(signal)
Bsource_nb source_nb 0 v = {{ clipper["drive.nfet_bias"] }} - v(signal)
Bsource_pb source_pb 0 v = {vdd} - {{ clipper["drive.pfet_bias"] }} - v(signal)
Xclipper_a vdd vss source_na source_pa stage1_a clipper
Xclipper_b vdd vss source_nb source_pb stage1_b clipper

* LEVEL SHIFTER INPUT
Cload_a stage3_a vss {{ stage3_load }}
Cload_b stage3_b vss {{ stage3_load }}

xring vdd vss en core stage1_a stage1_b stage3_a stage3_b ring

.save v(stage1_a) v(stage1_b) v(phase)
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
