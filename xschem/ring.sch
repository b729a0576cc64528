v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=MPA1
W="tcleval($ring(inverter.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MNA1
W="tcleval($ring(inverter.nfet_width))"
L="tcleval($ring(length))"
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
N 320 -10 320 10 {}
N 320 0 360 0 {}
C {devices/lab_pin.sym} 360 0 0 1 {name=l1 sig_type=std_logic lab=stage1_a}
N 280 -40 280 40 {}
N 240 0 280 0 {}
C {devices/lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=stage3_a}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 70 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -40 0 0 {name=MPA2
W="tcleval($ring(inverter.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 550 40 0 0 {name=MNA2
W="tcleval($ring(inverter.nfet_width))"
L="tcleval($ring(length))"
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
N 570 -10 570 10 {}
N 570 0 610 0 {}
C {devices/lab_pin.sym} 610 0 0 1 {name=l7 sig_type=std_logic lab=stage2_a}
N 530 -40 530 40 {}
N 490 0 530 0 {}
C {devices/lab_pin.sym} 490 0 0 0 {name=l8 sig_type=std_logic lab=stage1_a}
C {devices/lab_pin.sym} 570 -70 0 1 {name=l9 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 570 -40 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=MPA3
W="tcleval($ring(inverter.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MNA3
W="tcleval($ring(inverter.nfet_width))"
L="tcleval($ring(length))"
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
N 820 -10 820 10 {}
N 820 0 860 0 {}
C {devices/lab_pin.sym} 860 0 0 1 {name=l13 sig_type=std_logic lab=stage3_a}
N 780 -40 780 40 {}
N 740 0 780 0 {}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=stage2_a}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l15 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 70 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 360 0 0 {name=MPB1
W="tcleval($ring(inverter.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=MNB1
W="tcleval($ring(inverter.nfet_width))"
L="tcleval($ring(length))"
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
N 320 390 320 410 {}
N 320 400 360 400 {}
C {devices/lab_pin.sym} 360 400 0 1 {name=l19 sig_type=std_logic lab=stage1_b}
N 280 360 280 440 {}
N 240 400 280 400 {}
C {devices/lab_pin.sym} 240 400 0 0 {name=l20 sig_type=std_logic lab=stage3_b}
C {devices/lab_pin.sym} 320 330 0 1 {name=l21 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 320 360 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 470 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 360 0 0 {name=MPB2
W="tcleval($ring(inverter.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 550 440 0 0 {name=MNB2
W="tcleval($ring(inverter.nfet_width))"
L="tcleval($ring(length))"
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
N 570 390 570 410 {}
N 570 400 610 400 {}
C {devices/lab_pin.sym} 610 400 0 1 {name=l25 sig_type=std_logic lab=stage2_b}
N 530 360 530 440 {}
N 490 400 530 400 {}
C {devices/lab_pin.sym} 490 400 0 0 {name=l26 sig_type=std_logic lab=stage1_b}
C {devices/lab_pin.sym} 570 330 0 1 {name=l27 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 570 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 470 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 440 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=MPB3
W="tcleval($ring(inverter.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MNB3
W="tcleval($ring(inverter.nfet_width))"
L="tcleval($ring(length))"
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
N 820 390 820 410 {}
N 820 400 860 400 {}
C {devices/lab_pin.sym} 860 400 0 1 {name=l31 sig_type=std_logic lab=stage3_b}
N 780 360 780 440 {}
N 740 400 780 400 {}
C {devices/lab_pin.sym} 740 400 0 0 {name=l32 sig_type=std_logic lab=stage2_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 820 360 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 470 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -40 0 0 {name=MPCA1
W="tcleval($ring(coupler.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=MNCA1
W="tcleval($ring(coupler.nfet_width))"
L="tcleval($ring(length))"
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
N 1120 -10 1120 10 {}
N 1120 0 1160 0 {}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l37 sig_type=std_logic lab=stage1_b}
N 1080 -40 1080 40 {}
N 1040 0 1080 0 {}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l38 sig_type=std_logic lab=stage1_a}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l39 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 360 0 0 {name=MPCB1
W="tcleval($ring(coupler.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=MNCB1
W="tcleval($ring(coupler.nfet_width))"
L="tcleval($ring(length))"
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
N 1120 390 1120 410 {}
N 1120 400 1160 400 {}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l43 sig_type=std_logic lab=stage1_a}
N 1080 360 1080 440 {}
N 1040 400 1080 400 {}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l44 sig_type=std_logic lab=stage1_b}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l45 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -40 0 0 {name=MPCA2
W="tcleval($ring(coupler.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1350 40 0 0 {name=MNCA2
W="tcleval($ring(coupler.nfet_width))"
L="tcleval($ring(length))"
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
N 1370 -10 1370 10 {}
N 1370 0 1410 0 {}
C {devices/lab_pin.sym} 1410 0 0 1 {name=l49 sig_type=std_logic lab=stage2_b}
N 1330 -40 1330 40 {}
N 1290 0 1330 0 {}
C {devices/lab_pin.sym} 1290 0 0 0 {name=l50 sig_type=std_logic lab=stage2_a}
C {devices/lab_pin.sym} 1370 -70 0 1 {name=l51 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1370 -40 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 70 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 40 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 360 0 0 {name=MPCB2
W="tcleval($ring(coupler.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1350 440 0 0 {name=MNCB2
W="tcleval($ring(coupler.nfet_width))"
L="tcleval($ring(length))"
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
N 1370 390 1370 410 {}
N 1370 400 1410 400 {}
C {devices/lab_pin.sym} 1410 400 0 1 {name=l55 sig_type=std_logic lab=stage2_a}
N 1330 360 1330 440 {}
N 1290 400 1330 400 {}
C {devices/lab_pin.sym} 1290 400 0 0 {name=l56 sig_type=std_logic lab=stage2_b}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l57 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1370 360 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 470 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=MPCA3
W="tcleval($ring(coupler.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 40 0 0 {name=MNCA3
W="tcleval($ring(coupler.nfet_width))"
L="tcleval($ring(length))"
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
N 1620 -10 1620 10 {}
N 1620 0 1660 0 {}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l61 sig_type=std_logic lab=stage3_b}
N 1580 -40 1580 40 {}
N 1540 0 1580 0 {}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l62 sig_type=std_logic lab=stage3_a}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l63 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 40 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MPCB3
W="tcleval($ring(coupler.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MNCB3
W="tcleval($ring(coupler.nfet_width))"
L="tcleval($ring(length))"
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
N 1620 390 1620 410 {}
N 1620 400 1660 400 {}
C {devices/lab_pin.sym} 1660 400 0 1 {name=l67 sig_type=std_logic lab=stage3_a}
N 1580 360 1580 440 {}
N 1540 400 1580 400 {}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l68 sig_type=std_logic lab=stage3_b}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l69 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 760 0 0 {name=MPE
W="tcleval($ring(enable_inverter.pfet_width))"
L="tcleval($ring(length))"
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
C {sky130_fd_pr/nfet_01v8.sym} 300 840 0 0 {name=MNE
W="tcleval($ring(enable_inverter.nfet_width))"
L="tcleval($ring(length))"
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
N 320 790 320 810 {}
N 320 800 360 800 {}
C {devices/lab_pin.sym} 360 800 0 1 {name=l73 sig_type=std_logic lab=reset}
N 280 760 280 840 {}
N 240 800 280 800 {}
C {devices/lab_pin.sym} 240 800 0 0 {name=l74 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 730 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 760 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 870 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 840 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 800 0 0 {name=MNS
W="tcleval($ring(core_switch.nfet_width))"
L="tcleval($ring(length))"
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
C {devices/lab_pin.sym} 570 770 0 1 {name=l79 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 530 800 0 0 {name=l80 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 570 830 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 800 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNH
W="tcleval($ring(hold.nfet_width))"
L="tcleval($ring(length))"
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
C {devices/lab_pin.sym} 820 770 0 1 {name=l83 sig_type=std_logic lab=stage1_a}
C {devices/lab_pin.sym} 780 800 0 0 {name=l84 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 820 830 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 800 0 0 {name=MPH
W="tcleval($ring(hold.pfet_width))"
L="tcleval($ring(hold.pfet_length))"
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
C {devices/lab_pin.sym} 1070 830 0 1 {name=l87 sig_type=std_logic lab=stage1_b}
C {devices/lab_pin.sym} 1030 800 0 0 {name=l88 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1070 770 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 800 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNHD
W="tcleval($ring(hold.nfet_width))"
L="tcleval($ring(length))"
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
C {devices/lab_pin.sym} 1320 770 0 1 {name=l91 sig_type=std_logic lab=stage1_b}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 800 0 0 {name=MPHD
W="tcleval($ring(hold.pfet_width))"
L="tcleval($ring(hold.pfet_length))"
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
C {devices/lab_pin.sym} 1570 830 0 1 {name=l95 sig_type=std_logic lab=stage1_a}
C {devices/lab_pin.sym} 1530 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 770 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 800 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MND
W="tcleval($ring(decap.nfet_width))"
L="tcleval($ring(decap.nfet_length))"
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
C {devices/lab_pin.sym} 1820 770 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l100 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 40 -110 0 0 {name=p4 lab=core}
C {devices/iopin.sym} 40 -80 0 0 {name=p5 lab=stage1_a}
C {devices/iopin.sym} 40 -50 0 0 {name=p6 lab=stage1_b}
C {devices/opin.sym} 40 -20 0 0 {name=p7 lab=stage3_a}
C {devices/opin.sym} 40 10 0 0 {name=p8 lab=stage3_b}
