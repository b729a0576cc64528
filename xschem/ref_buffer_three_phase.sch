v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 0 0 0 {name=RLAG
W="tcleval($three_phase(network.resistor_width))"
L="tcleval($three_phase(network.lag_xhigh_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=lag_middle}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=RLAGHIGH
W="tcleval($three_phase(network.resistor_width))"
L="tcleval($three_phase(network.lag_high_length))"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 120 0 0 {name=l116 sig_type=std_logic lab=network_in}
C {devices/lab_pin.sym} 200 180 0 1 {name=l117 sig_type=std_logic lab=lag_middle}
C {devices/lab_pin.sym} 180 150 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 30 0 0 {name=CLAG model=cap_mim_m3_1 W="tcleval($three_phase(network.lag_cap_side))" L="tcleval($three_phase(network.lag_cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 200 60 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 0 0 0 {name=CLEAD model=cap_mim_m3_1 W="tcleval($three_phase(network.lead_cap_side))" L="tcleval($three_phase(network.lead_cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l6 sig_type=std_logic lab=network_in}
C {devices/lab_pin.sym} 350 30 0 0 {name=l7 sig_type=std_logic lab=lead}
C {sky130_fd_pr/res_high_po.sym} 350 150 0 0 {name=RLEAD
W="tcleval($three_phase(network.resistor_width))"
L="tcleval($three_phase(network.lead_high_length))"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 120 0 0 {name=l8 sig_type=std_logic lab=lead_middle}
C {devices/lab_pin.sym} 350 180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 330 150 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 450 150 0 0 {name=RLEADX
W="tcleval($three_phase(network.resistor_width))"
L="tcleval($three_phase(network.lead_xhigh_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 120 0 0 {name=l119 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 450 180 0 1 {name=l120 sig_type=std_logic lab=lead_middle}
C {devices/lab_pin.sym} 430 150 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=CDIRECT model=cap_mim_m3_1 W="tcleval($three_phase(network.divider_cap_side))" L="tcleval($three_phase(network.divider_cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -30 0 0 {name=l122 sig_type=std_logic lab=network_in}
C {devices/lab_pin.sym} 550 30 0 0 {name=l123 sig_type=std_logic lab=direct}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 30 0 0 {name=CDIVIDER model=cap_mim_m3_1 W="tcleval($three_phase(network.divider_cap_side))" L="tcleval($three_phase(network.divider_cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 0 0 0 {name=l124 sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 650 60 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 550 150 0 0 {name=RDIVIDER
W=0.69
L="tcleval($three_phase(network.divider_resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 180 0 1 {name=l15 sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 530 150 0 0 {name=l16 sig_type=std_logic lab=vss}
C {phase_driver.sym} 900 0 0 0 {name=xdriver_0}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 190 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 -110 0 0 {name=l19 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l20 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l21 sig_type=std_logic lab=tail_bias_n}
C {devices/lab_pin.sym} 750 10 0 0 {name=l22 sig_type=std_logic lab=tail_bias_p}
C {devices/lab_pin.sym} 750 50 0 0 {name=l23 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 750 90 0 0 {name=l24 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 750 130 0 0 {name=l126 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 1050 -110 0 1 {name=l25 sig_type=std_logic lab=drive_na0}
C {devices/lab_pin.sym} 1050 -70 0 1 {name=l26 sig_type=std_logic lab=drive_pa0}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l27 sig_type=std_logic lab=drive_nb0}
C {devices/lab_pin.sym} 1050 10 0 1 {name=l28 sig_type=std_logic lab=drive_pb0}
C {phase_driver.sym} 1350 0 0 0 {name=xdriver_1}
C {devices/lab_pin.sym} 1350 -170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 190 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -110 0 0 {name=l31 sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l32 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l33 sig_type=std_logic lab=tail_bias_n}
C {devices/lab_pin.sym} 1200 10 0 0 {name=l34 sig_type=std_logic lab=tail_bias_p}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l35 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l36 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l127 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l37 sig_type=std_logic lab=drive_na1}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l38 sig_type=std_logic lab=drive_pa1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l39 sig_type=std_logic lab=drive_nb1}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l40 sig_type=std_logic lab=drive_pb1}
C {phase_driver.sym} 1800 0 0 0 {name=xdriver_2}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1650 -110 0 0 {name=l43 sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 1650 -70 0 0 {name=l44 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l45 sig_type=std_logic lab=tail_bias_n}
C {devices/lab_pin.sym} 1650 10 0 0 {name=l46 sig_type=std_logic lab=tail_bias_p}
C {devices/lab_pin.sym} 1650 50 0 0 {name=l47 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 1650 90 0 0 {name=l48 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 1650 130 0 0 {name=l128 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 1950 -110 0 1 {name=l49 sig_type=std_logic lab=drive_nb2}
C {devices/lab_pin.sym} 1950 -70 0 1 {name=l50 sig_type=std_logic lab=drive_pb2}
C {devices/lab_pin.sym} 1950 -30 0 1 {name=l51 sig_type=std_logic lab=drive_na2}
C {devices/lab_pin.sym} 1950 10 0 1 {name=l52 sig_type=std_logic lab=drive_pa2}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MNBIAS
W="tcleval($three_phase(bias.nfet_width))"
L="tcleval($three_phase(bias.length))"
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
C {devices/lab_pin.sym} 120 470 0 1 {name=l53 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 80 500 0 0 {name=l54 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 120 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNBIASWIDE
W="tcleval($three_phase(bias.wide_nfet_width))"
L="tcleval($three_phase(bias.length))"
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l57 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 280 500 0 0 {name=l58 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 320 530 0 1 {name=l59 sig_type=std_logic lab=degenerated}
C {devices/lab_pin.sym} 320 500 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 650 0 0 {name=RBIAS
W=0.69
L="tcleval($three_phase(bias.high_length))"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 620 0 0 {name=l61 sig_type=std_logic lab=degenerated_middle}
C {devices/lab_pin.sym} 300 680 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 650 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 450 650 0 0 {name=RBIASX
W=0.69
L="tcleval($three_phase(bias.xhigh_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 620 0 0 {name=l129 sig_type=std_logic lab=degenerated}
C {devices/lab_pin.sym} 450 680 0 1 {name=l130 sig_type=std_logic lab=degenerated_middle}
C {devices/lab_pin.sym} 430 650 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 350 0 0 {name=MPBIAS
W="tcleval($three_phase(bias.pfet_width))"
L="tcleval($three_phase(bias.length))"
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
C {devices/lab_pin.sym} 120 320 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 350 0 0 {name=l65 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 120 380 0 1 {name=l66 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 120 350 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 350 0 0 {name=MPBIASDIODE
W="tcleval($three_phase(bias.pfet_width))"
L="tcleval($three_phase(bias.length))"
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
C {devices/lab_pin.sym} 320 320 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 350 0 0 {name=l69 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 320 380 0 1 {name=l70 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 320 350 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 500 0 0 {name=CBIASN model=cap_mim_m3_1 W="tcleval($three_phase(bias.decap_side))" L="tcleval($three_phase(bias.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 470 0 0 {name=l72 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 450 530 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 350 0 0 {name=CBIASP model=cap_mim_m3_1 W="tcleval($three_phase(bias.decap_side))" L="tcleval($three_phase(bias.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 320 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 380 0 0 {name=l75 sig_type=std_logic lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MPSTART
W="tcleval($three_phase(start.pfet_width))"
L="tcleval($three_phase(start.pfet_length))"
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
C {devices/lab_pin.sym} 620 320 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 350 0 0 {name=l77 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 620 380 0 1 {name=l78 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 620 350 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNSTART
W="tcleval($three_phase(start.nfet_width))"
L="tcleval($three_phase(start.nfet_length))"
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
C {devices/lab_pin.sym} 620 470 0 1 {name=l80 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 580 500 0 0 {name=l81 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 620 530 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNSENSE
W="tcleval($three_phase(start.sense_width))"
L="tcleval($three_phase(start.sense_length))"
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
C {devices/lab_pin.sym} 820 470 0 1 {name=l84 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 780 500 0 0 {name=l85 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 820 530 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 400 0 0 {name=RMIDDLETOP
W=0.69
L="tcleval($three_phase(middle.top_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l89 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 980 400 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 550 0 0 {name=RMIDDLEBOTTOM
W=0.69
L="tcleval($three_phase(middle.bottom_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l91 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 550 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 550 0 0 {name=CMIDDLE model=cap_mim_m3_1 W="tcleval($three_phase(middle.decap_side))" L="tcleval($three_phase(middle.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l94 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1100 580 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MNREST
W="tcleval($three_phase(rest.nfet_width))"
L="tcleval($three_phase(rest.length))"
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
C {devices/lab_pin.sym} 1320 520 0 1 {name=l96 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l97 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 1320 580 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPRESTFEED
W="tcleval($three_phase(rest.feed_width))"
L="tcleval($three_phase(rest.feed_length))"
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
C {devices/lab_pin.sym} 1320 370 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l101 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l102 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPREST
W="tcleval($three_phase(rest.pfet_width))"
L="tcleval($three_phase(rest.length))"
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
C {devices/lab_pin.sym} 1520 370 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l105 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l106 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=MNRESTFEED
W="tcleval($three_phase(rest.feed_width))"
L="tcleval($three_phase(rest.feed_length))"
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
C {devices/lab_pin.sym} 1520 520 0 1 {name=l108 sig_type=std_logic lab=rest_p}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l109 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 550 0 0 {name=CRESTN model=cap_mim_m3_1 W="tcleval($three_phase(rest.decap_side))" L="tcleval($three_phase(rest.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 520 0 0 {name=l112 sig_type=std_logic lab=rest_n}
C {devices/lab_pin.sym} 1650 580 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 400 0 0 {name=CRESTP model=cap_mim_m3_1 W="tcleval($three_phase(rest.decap_side))" L="tcleval($three_phase(rest.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 370 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1650 430 0 0 {name=l115 sig_type=std_logic lab=rest_p}
C {sky130_fd_pr/res_xhigh_po.sym} 2150 550 0 0 {name=RTAILN
W=0.69
L="tcleval($three_phase(tail_filter.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2150 520 0 0 {name=l163 sig_type=std_logic lab=tail_bias_n}
C {devices/lab_pin.sym} 2150 580 0 1 {name=l164 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2130 550 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 550 0 0 {name=CTAILN model=cap_mim_m3_1 W="tcleval($three_phase(tail_filter.decap_side))" L="tcleval($three_phase(tail_filter.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 520 0 0 {name=l166 sig_type=std_logic lab=tail_bias_n}
C {devices/lab_pin.sym} 2300 580 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2150 400 0 0 {name=RTAILP
W=0.69
L="tcleval($three_phase(tail_filter.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2150 370 0 0 {name=l168 sig_type=std_logic lab=tail_bias_p}
C {devices/lab_pin.sym} 2150 430 0 1 {name=l169 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 2130 400 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 400 0 0 {name=CTAILP model=cap_mim_m3_1 W="tcleval($three_phase(tail_filter.decap_side))" L="tcleval($three_phase(tail_filter.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 370 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l172 sig_type=std_logic lab=tail_bias_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -450 0 0 {name=CREF model=cap_mim_m3_1 W="tcleval($three_phase(input.cap_side))" L="tcleval($three_phase(input.cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l142 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l143 sig_type=std_logic lab=buffer_input}
C {sky130_fd_pr/res_xhigh_po.sym} 350 -450 0 0 {name=RBIN
W=0.69
L="tcleval($three_phase(input.resistor_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 -480 0 0 {name=l144 sig_type=std_logic lab=buffer_gate}
C {devices/lab_pin.sym} 350 -420 0 1 {name=l145 sig_type=std_logic lab=buffer_input}
C {devices/lab_pin.sym} 330 -450 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 500 -450 0 0 {name=RBF
W=0.69
L="tcleval($three_phase(input.feedback_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l147 sig_type=std_logic lab=network_in}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l148 sig_type=std_logic lab=buffer_gate}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -450 0 0 {name=CBP model=cap_mim_m3_1 W="tcleval($three_phase(input.pfet_cap_side))" L="tcleval($three_phase(input.pfet_cap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -480 0 0 {name=l158 sig_type=std_logic lab=buffer_gate}
C {devices/lab_pin.sym} 850 -420 0 0 {name=l159 sig_type=std_logic lab=buffer_gate_p}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 -450 0 0 {name=RBP
W=0.69
L="tcleval($three_phase(input.pfet_bias_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -480 0 0 {name=l160 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l161 sig_type=std_logic lab=buffer_gate_p}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MNB
W="tcleval($three_phase(input.nfet_width))"
L="tcleval($three_phase(length))"
nf="tcleval($three_phase(input.nfet_fingers))"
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l150 sig_type=std_logic lab=network_in}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l151 sig_type=std_logic lab=buffer_gate}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -550 0 0 {name=MPB
W="tcleval($three_phase(input.pfet_width))"
L="tcleval($three_phase(length))"
nf="tcleval($three_phase(input.pfet_fingers))"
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
C {devices/lab_pin.sym} 720 -580 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l155 sig_type=std_logic lab=buffer_gate_p}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l156 sig_type=std_logic lab=network_in}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 550 0 0 {name=RSTAGEFEED
W=0.69
L="tcleval($three_phase(stage_bias.feed_length))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1850 520 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 580 0 1 {name=l133 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 1830 550 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 400 0 0 {name=MPSTAGE
W="tcleval($three_phase(stage_bias.pfet_width))"
L="tcleval($three_phase(length))"
nf=1
mult="tcleval($three_phase(stage_bias.count))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1870 370 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1830 400 0 0 {name=l137 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 1870 430 0 1 {name=l138 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 1870 400 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CSTAGE model=cap_mim_m3_1 W="tcleval($three_phase(stage_bias.decap_side))" L="tcleval($three_phase(stage_bias.decap_side))" MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l141 sig_type=std_logic lab=stage_p}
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
