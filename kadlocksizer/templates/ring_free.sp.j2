ring free-running at {{ corner.name }}, core current {{ core_current }} A
{{ header }}
{% include "front_end.sp.j2" %}
.include {{ netlist }}

* SUPPLIES AND ENABLE
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})
Icore vdd core pwl(0 0 1n 0 1.05n {{ core_current }})

* DC PART OF THE INJECTION
Iinject_a vss stage1_a {{ inject_dc }}
Iinject_b vss stage1_b {{ inject_dc }}

{% include "harmonic_rest.sp.j2" %}

* LEVEL SHIFTER INPUT
Cload_a stage3_a vss {{ stage3_load }}
Cload_b stage3_b vss {{ stage3_load }}

xring vdd vss en core stage1_a stage1_b stage3_a stage3_b ring

.save v(stage1_a) v(stage1_b) v(stage3_a) v(stage3_b) v(core)
{% for device in drivers %}
.save @m.xring.x{{ device }}[id]
{% endfor %}
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
