v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CIN model=cap_mim_m3_1 W="tcleval($buffer(input.cap_side))" L="tcleval($buffer(input.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MPGAIN
W="tcleval($buffer(gain.pfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l4 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MNGAIN
W="tcleval($buffer(gain.nfet_width))"
L="tcleval($buffer(length))"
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
L="tcleval($buffer(input.feedback_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 230 0 1 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -60 0 0 {name=MPDA
W="tcleval($buffer(driver.pfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 570 -30 0 1 {name=l14 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 530 -60 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 60 0 0 {name=MNDA
W="tcleval($buffer(driver.nfet_width))"
L="tcleval($buffer(length))"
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
W="tcleval($buffer(gain.pfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 570 270 0 1 {name=l22 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 530 240 0 0 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 570 210 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 240 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 360 0 0 {name=MNINV
W="tcleval($buffer(gain.nfet_width))"
L="tcleval($buffer(length))"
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
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MPDB
W="tcleval($buffer(driver.pfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 820 270 0 1 {name=l30 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 780 240 0 0 {name=l31 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 210 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 240 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNDB
W="tcleval($buffer(driver.nfet_width))"
L="tcleval($buffer(length))"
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MPKA
W="tcleval($buffer(coupler.pfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l38 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l39 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MNKA
W="tcleval($buffer(coupler.nfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l42 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 780 60 0 0 {name=l43 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 820 90 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -60 0 0 {name=MPKB
W="tcleval($buffer(coupler.pfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l46 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1030 -60 0 0 {name=l47 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1070 -90 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -60 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 60 0 0 {name=MNKB
W="tcleval($buffer(coupler.nfet_width))"
L="tcleval($buffer(length))"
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
C {devices/lab_pin.sym} 1070 30 0 1 {name=l50 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l51 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 60 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RFA
W=0.69
L="tcleval($buffer(filter.resistor_length))"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l54 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l55 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CFA model=cap_mim_m3_1 W="tcleval($buffer(filter.cap_side))" L="tcleval($buffer(filter.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l57 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RFBB
W=0.69
L="tcleval($buffer(filter.resistor_length))"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l59 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l60 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CFB model=cap_mim_m3_1 W="tcleval($buffer(filter.cap_side))" L="tcleval($buffer(filter.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l62 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 100 600 0 0 {name=RT1
W=0.69
L="tcleval($buffer(bias.clip_n_top))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 630 0 1 {name=l65 sig_type=std_logic lab=bias_clip_n}
C {devices/lab_pin.sym} 80 600 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 100 700 0 0 {name=RB1
W=0.69
L="tcleval($buffer(bias.clip_n_bottom))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 670 0 0 {name=l67 sig_type=std_logic lab=bias_clip_n}
C {devices/lab_pin.sym} 100 730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 700 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 650 0 0 {name=CD1 model=cap_mim_m3_1 W="tcleval($buffer(bias.decap_side))" L="tcleval($buffer(bias.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 620 0 0 {name=l70 sig_type=std_logic lab=bias_clip_n}
C {devices/lab_pin.sym} 200 680 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 350 600 0 0 {name=RT2
W=0.69
L="tcleval($buffer(bias.clip_p_top))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 570 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 630 0 1 {name=l73 sig_type=std_logic lab=bias_clip_p}
C {devices/lab_pin.sym} 330 600 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 350 700 0 0 {name=RB2
W=0.69
L="tcleval($buffer(bias.clip_p_bottom))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 670 0 0 {name=l75 sig_type=std_logic lab=bias_clip_p}
C {devices/lab_pin.sym} 350 730 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 330 700 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 650 0 0 {name=CD2 model=cap_mim_m3_1 W="tcleval($buffer(bias.decap_side))" L="tcleval($buffer(bias.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 620 0 0 {name=l78 sig_type=std_logic lab=bias_clip_p}
C {devices/lab_pin.sym} 450 680 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 600 0 0 {name=RT3
W=0.69
L="tcleval($buffer(bias.cancel_n_top))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 630 0 1 {name=l81 sig_type=std_logic lab=bias_cancel_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 700 0 0 {name=RB3
W=0.69
L="tcleval($buffer(bias.cancel_n_bottom))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l83 sig_type=std_logic lab=bias_cancel_n}
C {devices/lab_pin.sym} 600 730 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 700 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 650 0 0 {name=CD3 model=cap_mim_m3_1 W="tcleval($buffer(bias.decap_side))" L="tcleval($buffer(bias.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 620 0 0 {name=l86 sig_type=std_logic lab=bias_cancel_n}
C {devices/lab_pin.sym} 700 680 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 850 600 0 0 {name=RT4
W=0.69
L="tcleval($buffer(bias.cancel_p_top))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 570 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 850 630 0 1 {name=l89 sig_type=std_logic lab=bias_cancel_p}
C {devices/lab_pin.sym} 830 600 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 850 700 0 0 {name=RB4
W=0.69
L="tcleval($buffer(bias.cancel_p_bottom))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 670 0 0 {name=l91 sig_type=std_logic lab=bias_cancel_p}
C {devices/lab_pin.sym} 850 730 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 700 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 650 0 0 {name=CD4 model=cap_mim_m3_1 W="tcleval($buffer(bias.decap_side))" L="tcleval($buffer(bias.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 620 0 0 {name=l94 sig_type=std_logic lab=bias_cancel_p}
C {devices/lab_pin.sym} 950 680 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=CC1 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l96 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 100 930 0 0 {name=l97 sig_type=std_logic lab=drive_na}
C {sky130_fd_pr/res_xhigh_po.sym} 180 1000 0 0 {name=RC1
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 970 0 0 {name=l98 sig_type=std_logic lab=bias_clip_n}
C {devices/lab_pin.sym} 180 1030 0 1 {name=l99 sig_type=std_logic lab=drive_na}
C {devices/lab_pin.sym} 160 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CC2 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l101 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 300 930 0 0 {name=l102 sig_type=std_logic lab=drive_pa}
C {sky130_fd_pr/res_xhigh_po.sym} 380 1000 0 0 {name=RC2
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 970 0 0 {name=l103 sig_type=std_logic lab=bias_clip_p}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l104 sig_type=std_logic lab=drive_pa}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CC3 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=l106 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 500 930 0 0 {name=l107 sig_type=std_logic lab=cancel_na}
C {sky130_fd_pr/res_xhigh_po.sym} 580 1000 0 0 {name=RC3
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 970 0 0 {name=l108 sig_type=std_logic lab=bias_cancel_n}
C {devices/lab_pin.sym} 580 1030 0 1 {name=l109 sig_type=std_logic lab=cancel_na}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=CC4 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 0 {name=l111 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 700 930 0 0 {name=l112 sig_type=std_logic lab=cancel_pa}
C {sky130_fd_pr/res_xhigh_po.sym} 780 1000 0 0 {name=RC4
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 970 0 0 {name=l113 sig_type=std_logic lab=bias_cancel_p}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l114 sig_type=std_logic lab=cancel_pa}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CC5 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l116 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 900 930 0 0 {name=l117 sig_type=std_logic lab=drive_nb}
C {sky130_fd_pr/res_xhigh_po.sym} 980 1000 0 0 {name=RC5
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 970 0 0 {name=l118 sig_type=std_logic lab=bias_clip_n}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l119 sig_type=std_logic lab=drive_nb}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=CC6 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l121 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l122 sig_type=std_logic lab=drive_pb}
C {sky130_fd_pr/res_xhigh_po.sym} 1180 1000 0 0 {name=RC6
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l123 sig_type=std_logic lab=bias_clip_p}
C {devices/lab_pin.sym} 1180 1030 0 1 {name=l124 sig_type=std_logic lab=drive_pb}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=CC7 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l126 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l127 sig_type=std_logic lab=cancel_nb}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 1000 0 0 {name=RC7
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 970 0 0 {name=l128 sig_type=std_logic lab=bias_cancel_n}
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l129 sig_type=std_logic lab=cancel_nb}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CC8 model=cap_mim_m3_1 W="tcleval($buffer(coupling.cap_side))" L="tcleval($buffer(coupling.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l131 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l132 sig_type=std_logic lab=cancel_pb}
C {sky130_fd_pr/res_xhigh_po.sym} 1580 1000 0 0 {name=RC8
W=0.69
L="tcleval($buffer(coupling.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1580 970 0 0 {name=l133 sig_type=std_logic lab=bias_cancel_p}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l134 sig_type=std_logic lab=cancel_pb}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p3 lab=ref}
C {devices/opin.sym} 40 -210 0 0 {name=p4 lab=drive_na}
C {devices/opin.sym} 40 -180 0 0 {name=p5 lab=drive_pa}
C {devices/opin.sym} 40 -150 0 0 {name=p6 lab=cancel_na}
C {devices/opin.sym} 40 -120 0 0 {name=p7 lab=cancel_pa}
C {devices/opin.sym} 40 -90 0 0 {name=p8 lab=drive_nb}
C {devices/opin.sym} 40 -60 0 0 {name=p9 lab=drive_pb}
C {devices/opin.sym} 40 -30 0 0 {name=p10 lab=cancel_nb}
C {devices/opin.sym} 40 0 0 0 {name=p11 lab=cancel_pb}
