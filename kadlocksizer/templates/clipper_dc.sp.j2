harmonic generator transfer at {{ corner.name }}
{{ header }}
.include {{ clipper_netlist }}

* SUPPLIES AND HELD INJECTION NODES
* node takes the clipper with its canceller, bare the clipper with its canceller switched off.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vnode node 0 {{ node_voltage }}
Vbare bare 0 {{ node_voltage }}

* DRIVE
* Each input sits at its mean, in the buffer's run or the stand-in's bias, and follows the drive, the
* canceller's inverted.
Vdrive drive 0 0
Vmean_drive_n mean_drive_n 0 {{ means.drive_n }}
Vmean_drive_p mean_drive_p 0 {{ means.drive_p }}
{% if buffer_netlist %}
* The buffer's run gives the voltages at the clipping devices themselves.
Edrive_n drive_n mean_drive_n drive 0 1
Edrive_p drive_p mean_drive_p drive 0 1
Ebare_drive_n bare_drive_n mean_drive_n drive 0 1
Ebare_drive_p bare_drive_p mean_drive_p drive 0 1
{% else %}
* Each clipping device has its own stand-in series resistance.
Esource_n source_n mean_drive_n drive 0 1
Esource_p source_p mean_drive_p drive 0 1
Rsource_n source_n drive_n {{ stand_in_resistance }}
Rsource_p source_p drive_p {{ stand_in_resistance }}
Rbare_drive_n source_n bare_drive_n {{ stand_in_resistance }}
Rbare_drive_p source_p bare_drive_p {{ stand_in_resistance }}
{% endif %}
{% if phases == 1 %}
Vmean_cancel_n mean_cancel_n 0 {{ means.cancel_n }}
Ecancel_n cancel_n mean_cancel_n drive 0 -1
Vmean_cancel_p mean_cancel_p 0 {{ means.cancel_p }}
Ecancel_p cancel_p mean_cancel_p drive 0 -1
{% endif %}

{% if phases == 3 %}
* An injector has no canceller, and its halves are swept apart: node takes the nfet half with the pfet
* clipping device held off, bare the pfet half with the nfet clipping device held off.
Xinjector vdd vss drive_n vdd node injector
Xbare vdd vss vss bare_drive_p bare injector
{% else %}
Xclipper vdd vss drive_n drive_p cancel_n cancel_p node clipper
Xbare vdd vss bare_drive_n bare_drive_p vss vdd bare clipper
{% endif %}

.save i(Vnode) i(Vbare)
.dc Vdrive {{ -sweep }} {{ sweep }} {{ step }}
.end
