v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CIN model=cap_mim_m3_1 W="tcleval($three_phase(input.cap_side))" L="tcleval($three_phase(input.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MPGAIN
W="tcleval($three_phase(gain.pfet_width))"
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l4 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MNGAIN
W="tcleval($three_phase(gain.nfet_width))"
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 60 0 0 {name=l8 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 90 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 200 0 0 {name=RFB
W=0.69
L="tcleval($three_phase(input.feedback_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 230 0 1 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -60 0 0 {name=MPSA
W="tcleval($three_phase(splitter.pfet_width))"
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
C {devices/lab_pin.sym} 570 -90 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -60 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l16 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 570 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 60 0 0 {name=MNSA
W="tcleval($three_phase(splitter.nfet_width))"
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
C {devices/lab_pin.sym} 570 30 0 1 {name=l18 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 530 60 0 0 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 570 90 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 240 0 0 {name=MPINV
W="tcleval($three_phase(inverter.pfet_width))"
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
C {devices/lab_pin.sym} 570 210 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 240 0 0 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 570 270 0 1 {name=l24 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 570 240 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 360 0 0 {name=MNINV
W="tcleval($three_phase(inverter.nfet_width))"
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
C {devices/lab_pin.sym} 570 330 0 1 {name=l26 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 530 360 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 570 390 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 360 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MPSB
W="tcleval($three_phase(splitter.pfet_width))"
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
C {devices/lab_pin.sym} 820 210 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 240 0 0 {name=l31 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 820 240 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNSB
W="tcleval($three_phase(splitter.nfet_width))"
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
C {devices/lab_pin.sym} 820 330 0 1 {name=l34 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 780 360 0 0 {name=l35 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 390 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 360 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -60 0 0 {name=MPKA
W="tcleval($three_phase(keeper.pfet_width))"
L="tcleval($three_phase(keeper.length))"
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
C {devices/lab_pin.sym} 1070 -90 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -60 0 0 {name=l39 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l40 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1070 -60 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 60 0 0 {name=MNKA
W="tcleval($three_phase(keeper.nfet_width))"
L="tcleval($three_phase(keeper.length))"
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
C {devices/lab_pin.sym} 1070 30 0 1 {name=l42 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l43 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 60 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 240 0 0 {name=MPKB
W="tcleval($three_phase(keeper.pfet_width))"
L="tcleval($three_phase(keeper.length))"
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
C {devices/lab_pin.sym} 1070 210 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 240 0 0 {name=l47 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1070 270 0 1 {name=l48 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1070 240 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 360 0 0 {name=MNKB
W="tcleval($three_phase(keeper.nfet_width))"
L="tcleval($three_phase(keeper.length))"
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
C {devices/lab_pin.sym} 1070 330 0 1 {name=l50 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1030 360 0 0 {name=l51 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1070 390 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 360 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 560 0 0 {name=MPTRIP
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
C {devices/lab_pin.sym} 1070 530 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 560 0 0 {name=l55 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1070 590 0 1 {name=l56 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1070 560 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 680 0 0 {name=MNTRIP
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
C {devices/lab_pin.sym} 1070 650 0 1 {name=l58 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1030 680 0 0 {name=l59 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1070 710 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 680 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 620 0 0 {name=CTRIP model=cap_mim_m3_1 W="tcleval($three_phase(trip.decap_side))" L="tcleval($three_phase(trip.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l62 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 0 0 0 {name=RAA0
W=0.69
L="tcleval($three_phase(allpass.short_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l64 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l65 sig_type=std_logic lab=allpass_a0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CAA0 model=cap_mim_m3_1 W="tcleval($three_phase(allpass.cap_side))" L="tcleval($three_phase(allpass.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l67 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l68 sig_type=std_logic lab=allpass_a0}
C {phase_driver.sym} 1350 300 0 0 {name=xdriver_a0}
C {devices/lab_pin.sym} 1350 200 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 400 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l71 sig_type=std_logic lab=allpass_a0}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l72 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l73 sig_type=std_logic lab=drive_na0}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l74 sig_type=std_logic lab=drive_pa0}
C {sky130_fd_pr/res_xhigh_po.sym} 1550 0 0 0 {name=RAA1
W=0.69
L="tcleval($three_phase(allpass.long_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1550 -30 0 0 {name=l75 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1550 30 0 1 {name=l76 sig_type=std_logic lab=allpass_a1}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 0 0 0 {name=CAA1 model=cap_mim_m3_1 W="tcleval($three_phase(allpass.cap_side))" L="tcleval($three_phase(allpass.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l78 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l79 sig_type=std_logic lab=allpass_a1}
C {phase_driver.sym} 1600 300 0 0 {name=xdriver_a1}
C {devices/lab_pin.sym} 1600 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1450 280 0 0 {name=l82 sig_type=std_logic lab=allpass_a1}
C {devices/lab_pin.sym} 1450 320 0 0 {name=l83 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1750 280 0 1 {name=l84 sig_type=std_logic lab=drive_na1}
C {devices/lab_pin.sym} 1750 320 0 1 {name=l85 sig_type=std_logic lab=drive_pa1}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 0 0 0 {name=RAA2
W=0.69
L="tcleval($three_phase(allpass.middle_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l86 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l87 sig_type=std_logic lab=allpass_a2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CAA2 model=cap_mim_m3_1 W="tcleval($three_phase(allpass.cap_side))" L="tcleval($three_phase(allpass.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l89 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l90 sig_type=std_logic lab=allpass_a2}
C {phase_driver.sym} 1850 300 0 0 {name=xdriver_a2}
C {devices/lab_pin.sym} 1850 200 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l93 sig_type=std_logic lab=allpass_a2}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l94 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l95 sig_type=std_logic lab=drive_na2}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l96 sig_type=std_logic lab=drive_pa2}
C {sky130_fd_pr/res_xhigh_po.sym} 2050 0 0 0 {name=RAB0
W=0.69
L="tcleval($three_phase(allpass.short_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2050 -30 0 0 {name=l97 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2050 30 0 1 {name=l98 sig_type=std_logic lab=allpass_b0}
C {devices/lab_pin.sym} 2030 0 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 0 0 0 {name=CAB0 model=cap_mim_m3_1 W="tcleval($three_phase(allpass.cap_side))" L="tcleval($three_phase(allpass.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 -30 0 0 {name=l100 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2150 30 0 0 {name=l101 sig_type=std_logic lab=allpass_b0}
C {phase_driver.sym} 2100 300 0 0 {name=xdriver_b0}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1950 280 0 0 {name=l104 sig_type=std_logic lab=allpass_b0}
C {devices/lab_pin.sym} 1950 320 0 0 {name=l105 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2250 280 0 1 {name=l106 sig_type=std_logic lab=drive_nb0}
C {devices/lab_pin.sym} 2250 320 0 1 {name=l107 sig_type=std_logic lab=drive_pb0}
C {sky130_fd_pr/res_xhigh_po.sym} 2300 0 0 0 {name=RAB1
W=0.69
L="tcleval($three_phase(allpass.long_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l108 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l109 sig_type=std_logic lab=allpass_b1}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CAB1 model=cap_mim_m3_1 W="tcleval($three_phase(allpass.cap_side))" L="tcleval($three_phase(allpass.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l111 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l112 sig_type=std_logic lab=allpass_b1}
C {phase_driver.sym} 2350 300 0 0 {name=xdriver_b1}
C {devices/lab_pin.sym} 2350 200 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2350 400 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 280 0 0 {name=l115 sig_type=std_logic lab=allpass_b1}
C {devices/lab_pin.sym} 2200 320 0 0 {name=l116 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2500 280 0 1 {name=l117 sig_type=std_logic lab=drive_nb1}
C {devices/lab_pin.sym} 2500 320 0 1 {name=l118 sig_type=std_logic lab=drive_pb1}
C {sky130_fd_pr/res_xhigh_po.sym} 2550 0 0 0 {name=RAB2
W=0.69
L="tcleval($three_phase(allpass.middle_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -30 0 0 {name=l119 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2550 30 0 1 {name=l120 sig_type=std_logic lab=allpass_b2}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 0 0 0 {name=CAB2 model=cap_mim_m3_1 W="tcleval($three_phase(allpass.cap_side))" L="tcleval($three_phase(allpass.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2650 -30 0 0 {name=l122 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2650 30 0 0 {name=l123 sig_type=std_logic lab=allpass_b2}
C {phase_driver.sym} 2600 300 0 0 {name=xdriver_b2}
C {devices/lab_pin.sym} 2600 200 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 400 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2450 280 0 0 {name=l126 sig_type=std_logic lab=allpass_b2}
C {devices/lab_pin.sym} 2450 320 0 0 {name=l127 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2750 280 0 1 {name=l128 sig_type=std_logic lab=drive_nb2}
C {devices/lab_pin.sym} 2750 320 0 1 {name=l129 sig_type=std_logic lab=drive_pb2}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p3 lab=ref}
C {devices/opin.sym} 40 -210 0 0 {name=p4 lab=drive_na0}
C {devices/opin.sym} 40 -180 0 0 {name=p5 lab=drive_pa0}
C {devices/opin.sym} 40 -150 0 0 {name=p6 lab=drive_na1}
C {devices/opin.sym} 40 -120 0 0 {name=p7 lab=drive_pa1}
C {devices/opin.sym} 40 -90 0 0 {name=p8 lab=drive_na2}
C {devices/opin.sym} 40 -60 0 0 {name=p9 lab=drive_pa2}
C {devices/opin.sym} 40 -30 0 0 {name=p10 lab=drive_nb0}
C {devices/opin.sym} 40 0 0 0 {name=p11 lab=drive_pb0}
C {devices/opin.sym} 40 30 0 0 {name=p12 lab=drive_nb1}
C {devices/opin.sym} 40 60 0 0 {name=p13 lab=drive_pb1}
C {devices/opin.sym} 40 90 0 0 {name=p14 lab=drive_nb2}
C {devices/opin.sym} 40 120 0 0 {name=p15 lab=drive_pb2}
