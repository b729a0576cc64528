v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
L 4 130 -90 130 90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -10 -130 -10 {}
L 4 -150 30 -130 30 {}
L 4 -150 70 -130 70 {}
L 4 130 -50 150 -50 {}
L 4 130 -10 150 -10 {}
L 4 130 30 150 30 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -152.5 -52.5 -147.5 -47.5 {name=en dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=core dir=inout}
B 5 -152.5 27.5 -147.5 32.5 {name=stage1_a dir=inout}
B 5 -152.5 67.5 -147.5 72.5 {name=stage1_b dir=inout}
B 5 147.5 -52.5 152.5 -47.5 {name=stage3_a dir=out}
B 5 147.5 -12.5 152.5 -7.5 {name=stage3_b dir=out}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 135 -110 0 0 0.2 0.2 {}
T {vdd} 5 -88 0 0 0.2 0.2 {}
T {vss} 5 72 0 0 0.2 0.2 {}
T {en} -125 -57 0 0 0.2 0.2 {}
T {core} -125 -17 0 0 0.2 0.2 {}
T {stage1_a} -125 23 0 0 0.2 0.2 {}
T {stage1_b} -125 63 0 0 0.2 0.2 {}
T {stage3_a} 125 -57 0 1 0.2 0.2 {}
T {stage3_b} 125 -17 0 1 0.2 0.2 {}
