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

* CANCELLER
* A complementary transconductor whose gates take the opposite side's drive. As that drive rises the
* nfet sinks more and the pfet sources less, so their fundamentals add in antiphase with the clipper's
* while their DC and square-law terms largely cancel. The pfet returns the nfet's DC.
.subckt canceller vdd vss gate_n gate_p node
Xcancel_n node gate_n vss vss sky130_fd_pr__nfet_01v8 w={{ clipper["cancel.nfet_width"] }} l={{ clipper["cancel.length"] }}
Xcancel_p node gate_p vdd vdd sky130_fd_pr__pfet_01v8 w={{ clipper["cancel.pfet_width"] }} l={{ clipper["cancel.length"] }}
.ends canceller
