ring injected through the harmonic generator, stepped reference, {{ corner.name }}
{{ header }}
{% include "front_end.sp.j2" %}
.include {{ netlist }}

* SUPPLIES, ENABLE AND CORE CURRENT
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})
Icore vdd core pwl(0 0 1n 0 1.05n {{ core_current }})

* REFERENCE
* A piecewise-linear phase into a sine, so that every frequency step is phase-continuous.
Vphase phase 0 pwl({{ phase }})
Vamplitude amplitude 0 pwl({{ amplitude }})

{% include "harmonic_driven.sp.j2" %}

* LEVEL SHIFTER INPUT
Cload_a stage3_a vss {{ stage3_load }}
Cload_b stage3_b vss {{ stage3_load }}

xring vdd vss en core stage1_a stage1_b stage3_a stage3_b ring

.save v(stage1_a) v(stage1_b) v(phase) v(core){% for vector in saves %} {{ vector }}{% endfor %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.end
