harmonic generator transfer at {{ corner.name }}
{{ header }}
{% include "clipper.sp.j2" %}

* SUPPLIES AND HELD INJECTION NODES
* node takes the clipper and the canceller together, bare the clipper alone.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vnode node 0 {{ node_voltage }}
Vbare bare 0 {{ node_voltage }}

* DRIVE
Vdrive drive 0 0
Vbias_n bias_n 0 {{ clipper["drive.nfet_bias"] }}
Esource_n source_n bias_n drive 0 1
Vbias_p bias_p 0 {vdd - {{ clipper["drive.pfet_bias"] }}}
Esource_p source_p bias_p drive 0 1
Vcancel_bias_n cancel_bias_n 0 {{ clipper["drive.cancel_nfet_bias"] }}
Ecancel_n cancel_n cancel_bias_n drive 0 -1
Vcancel_bias_p cancel_bias_p 0 {vdd - {{ clipper["drive.cancel_pfet_bias"] }}}
Ecancel_p cancel_p cancel_bias_p drive 0 -1

Xclipper vdd vss source_n source_p node clipper
Xcanceller vdd vss cancel_n cancel_p node canceller
Xclipper_bare vdd vss source_n source_p bare clipper

.save i(Vnode) i(Vbare)
.dc Vdrive {{ -sweep }} {{ sweep }} {{ step }}
.end
