* COMPLEMENTARY CLIPPER
* Each drive source reaches its clipping device through a series resistance that stands in for the
* reference buffer's output. The mirrors inject the clipped currents into node.
.subckt clipper vdd vss source_n source_p node
Rsource_n source_n clip_n {{ clipper["drive.resistance"] }}
Rsource_p source_p clip_p {{ clipper["drive.resistance"] }}
Xclip_n clip_n clip_n vss vss sky130_fd_pr__nfet_01v8 w={{ clipper["clip.nfet_width"] }} l={{ clipper["clip.nfet_length"] }}
Xmirror_n node clip_n vss vss sky130_fd_pr__nfet_01v8 w={{ clipper["mirror.nfet_width"] }} l={{ clipper["clip.nfet_length"] }}
Xclip_p clip_p clip_p vdd vdd sky130_fd_pr__pfet_01v8 w={{ clipper["clip.pfet_width"] }} l={{ clipper["clip.pfet_length"] }}
Xmirror_p node clip_p vdd vdd sky130_fd_pr__pfet_01v8 w={{ clipper["mirror.pfet_width"] }} l={{ clipper["clip.pfet_length"] }}
.ends clipper
