complementary clipper transfer at {{ corner.name }}
{{ header }}
{% include "clipper.sp.j2" %}

* SUPPLIES AND HELD INJECTION NODE
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vnode node 0 {{ node_voltage }}

* DRIVE
Vdrive drive 0 0
Vbias_n bias_n 0 {{ clipper["drive.nfet_bias"] }}
Esource_n source_n bias_n drive 0 1
Vbias_p bias_p 0 {vdd - {{ clipper["drive.pfet_bias"] }}}
Esource_p source_p bias_p drive 0 1

Xclipper vdd vss source_n source_p node clipper

.save i(Vnode)
.dc Vdrive {{ -sweep }} {{ sweep }} {{ step }}
.end
