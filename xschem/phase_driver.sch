v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MPL
W="tcleval($three_phase(limiter.pfet_width))"
L="tcleval($three_phase(length))"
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l2 sig_type=std_logic lab=allpass}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MNL
W="tcleval($three_phase(limiter.nfet_width))"
L="tcleval($three_phase(length))"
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 280 60 0 0 {name=l6 sig_type=std_logic lab=allpass}
C {devices/lab_pin.sym} 320 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -60 0 0 {name=MPS
W="tcleval($three_phase(switch.pfet_width))"
L="tcleval($three_phase(switch.pfet_length))"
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
C {devices/lab_pin.sym} 570 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -60 0 0 {name=l10 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l11 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 570 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 -260 0 0 {name=MPB
W="tcleval($three_phase(bias.pfet_width))"
L="tcleval($three_phase(bias.pfet_length))"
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
C {devices/lab_pin.sym} 570 -290 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -260 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l15 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 570 -260 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MNS
W="tcleval($three_phase(switch.nfet_width))"
L="tcleval($three_phase(switch.nfet_length))"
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 780 60 0 0 {name=l18 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 820 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MNB
W="tcleval($three_phase(bias.nfet_width))"
L="tcleval($three_phase(bias.nfet_length))"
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
C {devices/lab_pin.sym} 820 230 0 1 {name=l21 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 780 260 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p3 lab=allpass}
C {devices/opin.sym} 40 -210 0 0 {name=p4 lab=drive_n}
C {devices/opin.sym} 40 -180 0 0 {name=p5 lab=drive_p}
