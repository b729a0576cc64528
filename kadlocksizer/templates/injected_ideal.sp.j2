ring injected by ideal currents at the ring frequency, stepped reference, {{ corner.name }}
{{ header }}
{% include "front_end.sp.j2" %}
.include {{ netlist }}

* SUPPLIES, ENABLE AND CORE CURRENT
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})
Icore vdd core pwl(0 0 1n 0 1.05n {{ core_current }})

* INJECTION
* A sine at three times the reference phase into stage1_a and its antiphase into stage1_b, as the
* harmonic generator's third harmonic arrives, with a DC current into both nodes.
Vphase phase 0 pwl({{ phase }})
Binject_a vss stage1_a i = {{ amplitude }} * sin(3 * v(phase))
Binject_b stage1_b vss i = {{ amplitude }} * sin(3 * v(phase))
Idc_a vss stage1_a {{ inject_dc }}
Idc_b vss stage1_b {{ inject_dc }}

{% include "harmonic_rest.sp.j2" %}

* LEVEL SHIFTER INPUT
Cload_a stage3_a vss {{ stage3_load }}
Cload_b stage3_b vss {{ stage3_load }}

xring vdd vss en core stage1_a stage1_b stage3_a stage3_b ring

.save v(stage1_a) v(stage1_b) v(phase) v(core)
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
