v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 -130 170 130 170 {}
L 4 -130 -150 -130 170 {}
L 4 130 -150 130 170 {}
L 4 0 -170 0 -150 {}
L 4 0 170 0 190 {}
L 4 -150 -110 -130 -110 {}
L 4 -150 -70 -130 -70 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 10 -130 10 {}
L 4 -150 50 -130 50 {}
L 4 -150 90 -130 90 {}
L 4 -150 130 -130 130 {}
L 4 130 -110 150 -110 {}
L 4 130 -70 150 -70 {}
L 4 130 -30 150 -30 {}
L 4 130 10 150 10 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
B 5 -152.5 -112.5 -147.5 -107.5 {name=wave dir=in}
B 5 -152.5 -72.5 -147.5 -67.5 {name=middle dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=bias_n dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=bias_p dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=rest_n dir=in}
B 5 -152.5 87.5 -147.5 92.5 {name=rest_p dir=in}
B 5 -152.5 127.5 -147.5 132.5 {name=stage_p dir=in}
B 5 147.5 -112.5 152.5 -107.5 {name=drive_na dir=out}
B 5 147.5 -72.5 152.5 -67.5 {name=drive_pa dir=out}
B 5 147.5 -32.5 152.5 -27.5 {name=drive_nb dir=out}
B 5 147.5 7.5 152.5 12.5 {name=drive_pb dir=out}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 135 -170 0 0 0.2 0.2 {}
T {vdd} 5 -148 0 0 0.2 0.2 {}
T {vss} 5 152 0 0 0.2 0.2 {}
T {wave} -125 -117 0 0 0.2 0.2 {}
T {middle} -125 -77 0 0 0.2 0.2 {}
T {bias_n} -125 -37 0 0 0.2 0.2 {}
T {bias_p} -125 3 0 0 0.2 0.2 {}
T {rest_n} -125 43 0 0 0.2 0.2 {}
T {rest_p} -125 83 0 0 0.2 0.2 {}
T {stage_p} -125 123 0 0 0.2 0.2 {}
T {drive_na} 125 -117 0 1 0.2 0.2 {}
T {drive_pa} 125 -77 0 1 0.2 0.2 {}
T {drive_nb} 125 -37 0 1 0.2 0.2 {}
T {drive_pb} 125 3 0 1 0.2 0.2 {}
