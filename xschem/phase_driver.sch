v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CIN model=cap_mim_m3_1 W="tcleval($three_phase(stage.input_cap_side))" L="tcleval($three_phase(stage.input_cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=wave}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=input}
C {sky130_fd_pr/res_xhigh_po.sym} 100 200 0 0 {name=RIN
W=0.69
L="tcleval($three_phase(first.feedback_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l3 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 100 230 0 1 {name=l4 sig_type=std_logic lab=input}
C {devices/lab_pin.sym} 80 200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 350 0 0 {name=CINP model=cap_mim_m3_1 W="tcleval($three_phase(stage.input_cap_side))" L="tcleval($three_phase(stage.input_cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 320 0 0 {name=l128 sig_type=std_logic lab=wave}
C {devices/lab_pin.sym} 100 380 0 0 {name=l129 sig_type=std_logic lab=input_p}
C {sky130_fd_pr/res_xhigh_po.sym} 100 500 0 0 {name=RINP
W=0.69
L="tcleval($three_phase(first.pfet_bias_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l130 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 100 530 0 1 {name=l131 sig_type=std_logic lab=input_p}
C {devices/lab_pin.sym} 80 500 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MPFIRST
W="tcleval($three_phase(first.pfet_width))"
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
C {devices/lab_pin.sym} 280 -60 0 0 {name=l7 sig_type=std_logic lab=input_p}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l8 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MNFIRST
W="tcleval($three_phase(first.nfet_width))"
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 280 60 0 0 {name=l11 sig_type=std_logic lab=input}
C {devices/lab_pin.sym} 320 90 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CSQ model=cap_mim_m3_1 W="tcleval($three_phase(stage.cap_side))" L="tcleval($three_phase(stage.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l14 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 450 30 0 0 {name=l15 sig_type=std_logic lab=square_in}
C {sky130_fd_pr/res_xhigh_po.sym} 450 200 0 0 {name=RSQ
W=0.69
L="tcleval($three_phase(stage.feedback_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 170 0 0 {name=l16 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 450 230 0 1 {name=l17 sig_type=std_logic lab=square_in}
C {devices/lab_pin.sym} 430 200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 350 0 0 {name=CSQP model=cap_mim_m3_1 W="tcleval($three_phase(stage.cap_side))" L="tcleval($three_phase(stage.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 320 0 0 {name=l133 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 450 380 0 0 {name=l134 sig_type=std_logic lab=square_p}
C {sky130_fd_pr/res_xhigh_po.sym} 450 500 0 0 {name=RSQP
W=0.69
L="tcleval($three_phase(stage.pfet_bias_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 470 0 0 {name=l135 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 450 530 0 1 {name=l136 sig_type=std_logic lab=square_p}
C {devices/lab_pin.sym} 430 500 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPSQUARE
W="tcleval($three_phase(stage.pfet_width))"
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
C {devices/lab_pin.sym} 620 -90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l20 sig_type=std_logic lab=square_p}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNSQUARE
W="tcleval($three_phase(stage.nfet_width))"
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 580 60 0 0 {name=l24 sig_type=std_logic lab=square_in}
C {devices/lab_pin.sym} 620 90 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MNDELAY
W="tcleval($three_phase(delay.nfet_width))"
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
C {devices/lab_pin.sym} 820 -90 0 1 {name=l27 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=MPDELAY
W="tcleval($three_phase(delay.pfet_width))"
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 780 60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 90 0 1 {name=l33 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 820 60 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 250 0 0 {name=CINV model=cap_mim_m3_1 W="tcleval($three_phase(stage.cap_side))" L="tcleval($three_phase(stage.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 0 {name=l35 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 800 280 0 0 {name=l36 sig_type=std_logic lab=inverted_in}
C {sky130_fd_pr/res_xhigh_po.sym} 800 400 0 0 {name=RINV
W=0.69
L="tcleval($three_phase(stage.feedback_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l37 sig_type=std_logic lab=inverted}
C {devices/lab_pin.sym} 800 430 0 1 {name=l38 sig_type=std_logic lab=inverted_in}
C {devices/lab_pin.sym} 780 400 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 550 0 0 {name=CINVP model=cap_mim_m3_1 W="tcleval($three_phase(stage.cap_side))" L="tcleval($three_phase(stage.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 520 0 0 {name=l138 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 800 580 0 0 {name=l139 sig_type=std_logic lab=inverted_p}
C {sky130_fd_pr/res_xhigh_po.sym} 800 700 0 0 {name=RINVP
W=0.69
L="tcleval($three_phase(stage.pfet_bias_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l140 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 800 730 0 1 {name=l141 sig_type=std_logic lab=inverted_p}
C {devices/lab_pin.sym} 780 700 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 240 0 0 {name=MPINV
W="tcleval($three_phase(stage.pfet_width))"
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
C {devices/lab_pin.sym} 970 210 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 240 0 0 {name=l41 sig_type=std_logic lab=inverted_p}
C {devices/lab_pin.sym} 970 270 0 1 {name=l42 sig_type=std_logic lab=inverted}
C {devices/lab_pin.sym} 970 240 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 360 0 0 {name=MNINV
W="tcleval($three_phase(stage.nfet_width))"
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
C {devices/lab_pin.sym} 970 330 0 1 {name=l44 sig_type=std_logic lab=inverted}
C {devices/lab_pin.sym} 930 360 0 0 {name=l45 sig_type=std_logic lab=inverted_in}
C {devices/lab_pin.sym} 970 390 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 360 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -60 0 0 {name=MPHIGHA
W="tcleval($three_phase(detector.strong_pfet_width))"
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
C {devices/lab_pin.sym} 1170 -90 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1130 -60 0 0 {name=l49 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l50 sig_type=std_logic lab=high_a}
C {devices/lab_pin.sym} 1170 -60 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1150 60 0 0 {name=MNHIGHA
W="tcleval($three_phase(detector.weak_nfet_width))"
L="tcleval($three_phase(detector.weak_length))"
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
C {devices/lab_pin.sym} 1170 30 0 1 {name=l52 sig_type=std_logic lab=high_a}
C {devices/lab_pin.sym} 1130 60 0 0 {name=l53 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1170 90 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 60 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1150 240 0 0 {name=MPHIGHB
W="tcleval($three_phase(detector.strong_pfet_width))"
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
C {devices/lab_pin.sym} 1170 210 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1130 240 0 0 {name=l57 sig_type=std_logic lab=inverted}
C {devices/lab_pin.sym} 1170 270 0 1 {name=l58 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 1170 240 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1150 360 0 0 {name=MNHIGHB
W="tcleval($three_phase(detector.weak_nfet_width))"
L="tcleval($three_phase(detector.weak_length))"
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
C {devices/lab_pin.sym} 1170 330 0 1 {name=l60 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 1130 360 0 0 {name=l61 sig_type=std_logic lab=inverted}
C {devices/lab_pin.sym} 1170 390 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 360 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -60 0 0 {name=MPGATEA
W="tcleval($three_phase(gate.pfet_width))"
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
C {devices/lab_pin.sym} 1370 -90 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 -60 0 0 {name=l65 sig_type=std_logic lab=high_a}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l66 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 1370 -60 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 60 0 0 {name=MNGATEA
W="tcleval($three_phase(gate.nfet_width))"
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
C {devices/lab_pin.sym} 1370 30 0 1 {name=l68 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 1330 60 0 0 {name=l69 sig_type=std_logic lab=high_a}
C {devices/lab_pin.sym} 1370 90 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 60 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 240 0 0 {name=MPGATEB
W="tcleval($three_phase(gate.pfet_width))"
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
C {devices/lab_pin.sym} 1370 210 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 240 0 0 {name=l73 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l74 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1370 240 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 360 0 0 {name=MNGATEB
W="tcleval($three_phase(gate.nfet_width))"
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
C {devices/lab_pin.sym} 1370 330 0 1 {name=l76 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1330 360 0 0 {name=l77 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 1370 390 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 360 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 360 0 0 {name=MNTAIL
W="tcleval($three_phase(tail.nfet_width))"
L="tcleval($three_phase(tail.length))"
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
C {devices/lab_pin.sym} 1570 330 0 1 {name=l80 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 1530 360 0 0 {name=l81 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1570 390 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 360 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 200 0 0 {name=MNSTEERA
W="tcleval($three_phase(steer.nfet_width))"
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
C {devices/lab_pin.sym} 1570 170 0 1 {name=l84 sig_type=std_logic lab=drive_pa}
C {devices/lab_pin.sym} 1530 200 0 0 {name=l85 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 1570 230 0 1 {name=l86 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=MNSTEERB
W="tcleval($three_phase(steer.nfet_width))"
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
C {devices/lab_pin.sym} 1770 170 0 1 {name=l88 sig_type=std_logic lab=drive_pb}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l89 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1770 230 0 1 {name=l90 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 1770 200 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 200 0 0 {name=MNDUMP
W="tcleval($three_phase(steer.nfet_width))"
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
C {devices/lab_pin.sym} 1970 170 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l93 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1970 230 0 1 {name=l94 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 1970 200 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -360 0 0 {name=MPTAIL
W="tcleval($three_phase(tail.pfet_width))"
L="tcleval($three_phase(tail.length))"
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
C {devices/lab_pin.sym} 1570 -390 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1530 -360 0 0 {name=l97 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1570 -330 0 1 {name=l98 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1570 -360 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -200 0 0 {name=MPSTEERA
W="tcleval($three_phase(steer.pfet_width))"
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
C {devices/lab_pin.sym} 1570 -230 0 1 {name=l100 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=l101 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=l102 sig_type=std_logic lab=drive_na}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -200 0 0 {name=MPSTEERB
W="tcleval($three_phase(steer.pfet_width))"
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
C {devices/lab_pin.sym} 1770 -230 0 1 {name=l104 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1730 -200 0 0 {name=l105 sig_type=std_logic lab=high_a}
C {devices/lab_pin.sym} 1770 -170 0 1 {name=l106 sig_type=std_logic lab=drive_nb}
C {devices/lab_pin.sym} 1770 -200 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -200 0 0 {name=MPDUMP
W="tcleval($three_phase(steer.pfet_width))"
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
C {devices/lab_pin.sym} 1970 -230 0 1 {name=l108 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1930 -200 0 0 {name=l109 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 1970 -170 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 -200 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 200 0 0 {name=MNRESTA
W="tcleval($three_phase(reset.nfet_width))"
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
C {devices/lab_pin.sym} 2170 170 0 1 {name=l112 sig_type=std_logic lab=drive_na}
C {devices/lab_pin.sym} 2130 200 0 0 {name=l113 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 2170 230 0 1 {name=l114 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 2170 200 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 200 0 0 {name=MNRESTB
W="tcleval($three_phase(reset.nfet_width))"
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
C {devices/lab_pin.sym} 2370 170 0 1 {name=l116 sig_type=std_logic lab=drive_nb}
C {devices/lab_pin.sym} 2330 200 0 0 {name=l117 sig_type=std_logic lab=high_a}
C {devices/lab_pin.sym} 2370 230 0 1 {name=l118 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 2370 200 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -200 0 0 {name=MPRESTA
W="tcleval($three_phase(reset.pfet_width))"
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
C {devices/lab_pin.sym} 2170 -230 0 1 {name=l120 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 2130 -200 0 0 {name=l121 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 2170 -170 0 1 {name=l122 sig_type=std_logic lab=drive_pa}
C {devices/lab_pin.sym} 2170 -200 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -200 0 0 {name=MPRESTB
W="tcleval($three_phase(reset.pfet_width))"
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
C {devices/lab_pin.sym} 2370 -230 0 1 {name=l124 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 2330 -200 0 0 {name=l125 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 2370 -170 0 1 {name=l126 sig_type=std_logic lab=drive_pb}
C {devices/lab_pin.sym} 2370 -200 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p3 lab=wave}
C {devices/ipin.sym} 40 -210 0 0 {name=p4 lab=middle}
C {devices/ipin.sym} 40 -180 0 0 {name=p5 lab=bias_n}
C {devices/ipin.sym} 40 -150 0 0 {name=p6 lab=bias_p}
C {devices/ipin.sym} 40 -120 0 0 {name=p7 lab=rest_n}
C {devices/ipin.sym} 40 -90 0 0 {name=p8 lab=rest_p}
C {devices/ipin.sym} 40 -60 0 0 {name=p9 lab=stage_p}
C {devices/opin.sym} 40 -30 0 0 {name=p10 lab=drive_na}
C {devices/opin.sym} 40 0 0 0 {name=p11 lab=drive_pa}
C {devices/opin.sym} 40 30 0 0 {name=p12 lab=drive_nb}
C {devices/opin.sym} 40 60 0 0 {name=p13 lab=drive_pb}
