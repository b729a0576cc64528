v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CC model=cap_mim_m3_1 W="tcleval($three_phase(coupling.cap_side))" L="tcleval($three_phase(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=allpass}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=input}
C {sky130_fd_pr/res_xhigh_po.sym} 100 200 0 0 {name=RB
W=0.69
L="tcleval($three_phase(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l3 sig_type=std_logic lab=input}
C {devices/lab_pin.sym} 100 230 0 1 {name=l4 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 80 200 0 0 {name=l5 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l7 sig_type=std_logic lab=input}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l8 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 280 60 0 0 {name=l11 sig_type=std_logic lab=input}
C {devices/lab_pin.sym} 320 90 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -60 0 0 {name=MPLO
W="tcleval($three_phase(skew.weak_pfet_width))"
L="tcleval($three_phase(skew.weak_length))"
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
C {devices/lab_pin.sym} 570 -90 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -60 0 0 {name=l15 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l16 sig_type=std_logic lab=low_trip}
C {devices/lab_pin.sym} 570 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 60 0 0 {name=MNLO
W="tcleval($three_phase(skew.strong_nfet_width))"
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
C {devices/lab_pin.sym} 570 30 0 1 {name=l18 sig_type=std_logic lab=low_trip}
C {devices/lab_pin.sym} 530 60 0 0 {name=l19 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 570 90 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MPLI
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
C {devices/lab_pin.sym} 820 -90 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l23 sig_type=std_logic lab=low_trip}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l24 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MNLI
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l26 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 780 60 0 0 {name=l27 sig_type=std_logic lab=low_trip}
C {devices/lab_pin.sym} 820 90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 300 0 0 {name=MPHI
W="tcleval($three_phase(skew.strong_pfet_width))"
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
C {devices/lab_pin.sym} 570 270 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 300 0 0 {name=l31 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 570 330 0 1 {name=l32 sig_type=std_logic lab=high_trip}
C {devices/lab_pin.sym} 570 300 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 420 0 0 {name=MNHI
W="tcleval($three_phase(skew.weak_nfet_width))"
L="tcleval($three_phase(skew.weak_length))"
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
C {devices/lab_pin.sym} 570 390 0 1 {name=l34 sig_type=std_logic lab=high_trip}
C {devices/lab_pin.sym} 530 420 0 0 {name=l35 sig_type=std_logic lab=limited}
C {devices/lab_pin.sym} 570 450 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 420 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPHO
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
C {devices/lab_pin.sym} 820 270 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l39 sig_type=std_logic lab=high_trip}
C {devices/lab_pin.sym} 820 330 0 1 {name=l40 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 820 300 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MNHO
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
C {devices/lab_pin.sym} 820 390 0 1 {name=l42 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 780 420 0 0 {name=l43 sig_type=std_logic lab=high_trip}
C {devices/lab_pin.sym} 820 450 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 420 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -60 0 0 {name=MPS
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
C {devices/lab_pin.sym} 1070 -90 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -60 0 0 {name=l47 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l48 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 1070 -60 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=MNS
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
C {devices/lab_pin.sym} 1070 270 0 1 {name=l50 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l51 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1070 330 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p3 lab=allpass}
C {devices/ipin.sym} 40 -210 0 0 {name=p4 lab=trip}
C {devices/opin.sym} 40 -180 0 0 {name=p5 lab=drive_n}
C {devices/opin.sym} 40 -150 0 0 {name=p6 lab=drive_p}
