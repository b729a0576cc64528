reference buffer into held stage-1 nodes at {{ corner.name }}
{{ header }}
{% include "front_end.sp.j2" %}

* SUPPLIES AND HELD STAGE-1 NODES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vnode_a stage1_a 0 {{ node_voltage }}
Vnode_b stage1_b 0 {{ node_voltage }}

* REFERENCE
Vphase phase 0 pwl({{ phase }})
Vamplitude amplitude 0 pwl({{ amplitude }})

{% include "harmonic_driven.sp.j2" %}

.save v(phase) i(vvdd){% for vector in saves %} {{ vector }}{% endfor %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.end
