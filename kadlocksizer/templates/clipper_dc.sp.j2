complementary clipper transfer at {{ corner.name }}
{{ header }}

* SUPPLIES AND HELD INJECTION NODE
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vnode node 0 {{ node_voltage }}

* DRIVE
* An ideal swept source with a series resistance stands in for the reference buffer's two outputs.
Vdrive drive 0 0
Vbias_n bias_n 0 {{ clipper["drive.nfet_bias"] }}
Vbias_p bias_p 0 {vdd - {{ clipper["drive.pfet_bias"] }}}
Esource_n source_n bias_n drive 0 1
Esource_p source_p bias_p drive 0 1
Rsource_n source_n clip_n {{ clipper["drive.resistance"] }}
Rsource_p source_p clip_p {{ clipper["drive.resistance"] }}

* CLIPPING DEVICES AND MIRRORS
Xclip_n clip_n clip_n vss vss sky130_fd_pr__nfet_01v8 w={{ clipper["clip.nfet_width"] }} l={{ clipper["clip.nfet_length"] }}
Xmirror_n node clip_n vss vss sky130_fd_pr__nfet_01v8 w={{ clipper["mirror.nfet_width"] }} l={{ clipper["clip.nfet_length"] }}
Xclip_p clip_p clip_p vdd vdd sky130_fd_pr__pfet_01v8 w={{ clipper["clip.pfet_width"] }} l={{ clipper["clip.pfet_length"] }}
Xmirror_p node clip_p vdd vdd sky130_fd_pr__pfet_01v8 w={{ clipper["mirror.pfet_width"] }} l={{ clipper["clip.pfet_length"] }}

.save i(Vnode)
.dc Vdrive {{ -sweep }} {{ sweep }} {{ step }}
.end
