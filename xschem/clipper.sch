v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MCN
W="tcleval($clipper(clip.nfet_width))"
L="tcleval($clipper(clip.length))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 380 60 0 0 {name=l2 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 420 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MMN
W="tcleval($clipper(mirror.nfet_width))"
L="tcleval($clipper(clip.length))"
nf="tcleval($clipper(mirror.fingers))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 580 60 0 0 {name=l6 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 620 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=MCP
W="tcleval($clipper(clip.pfet_width))"
L="tcleval($clipper(clip.length))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l10 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=MMP
W="tcleval($clipper(mirror.pfet_width))"
L="tcleval($clipper(clip.length))"
nf="tcleval($clipper(mirror.fingers))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l13 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l14 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 60 0 0 {name=MXN
W="tcleval($clipper(cancel.nfet_width))"
L="tcleval($clipper(cancel.length))"
nf="tcleval($clipper(cancel.fingers))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 30 0 1 {name=l17 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 830 60 0 0 {name=l18 sig_type=std_logic lab=cancel_n}
C {devices/lab_pin.sym} 870 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -360 0 0 {name=MXP
W="tcleval($clipper(cancel.pfet_width))"
L="tcleval($clipper(cancel.length))"
nf="tcleval($clipper(cancel.fingers))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l21 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 830 -360 0 0 {name=l22 sig_type=std_logic lab=cancel_p}
C {devices/lab_pin.sym} 870 -390 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 870 -360 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p3 lab=drive_n}
C {devices/ipin.sym} 40 -210 0 0 {name=p4 lab=drive_p}
C {devices/ipin.sym} 40 -180 0 0 {name=p5 lab=cancel_n}
C {devices/ipin.sym} 40 -150 0 0 {name=p6 lab=cancel_p}
C {devices/iopin.sym} 40 -120 0 0 {name=p7 lab=node}
