one nfet and one xhigh_po resistor at {{ corner }}
{{ header }}
* SUPPLIES
Vgate gate 0 {vdd / 2}
Vdrain drain 0 {vdd / 2}
Vresistor top 0 1

* DEVICES
Xnfet drain gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Xresistor top 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=2 mult=1 m=1

.op
.end
