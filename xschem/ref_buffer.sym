v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -200 130 -200 {}
L 4 -130 200 130 200 {}
L 4 -130 -200 -130 200 {}
L 4 130 -200 130 200 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
L 4 -150 -160 -130 -160 {}
L 4 130 -160 150 -160 {}
L 4 130 -120 150 -120 {}
L 4 130 -80 150 -80 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 130 40 150 40 {}
L 4 130 80 150 80 {}
L 4 130 120 150 120 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 -152.5 -162.5 -147.5 -157.5 {name=ref dir=in}
B 5 147.5 -162.5 152.5 -157.5 {name=drive_na dir=out}
B 5 147.5 -122.5 152.5 -117.5 {name=drive_pa dir=out}
B 5 147.5 -82.5 152.5 -77.5 {name=cancel_na dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=cancel_pa dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=drive_nb dir=out}
B 5 147.5 37.5 152.5 42.5 {name=drive_pb dir=out}
B 5 147.5 77.5 152.5 82.5 {name=cancel_nb dir=out}
B 5 147.5 117.5 152.5 122.5 {name=cancel_pb dir=out}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 135 -220 0 0 0.2 0.2 {}
T {vdd} 5 -198 0 0 0.2 0.2 {}
T {vss} 5 182 0 0 0.2 0.2 {}
T {ref} -125 -167 0 0 0.2 0.2 {}
T {drive_na} 125 -167 0 1 0.2 0.2 {}
T {drive_pa} 125 -127 0 1 0.2 0.2 {}
T {cancel_na} 125 -87 0 1 0.2 0.2 {}
T {cancel_pa} 125 -47 0 1 0.2 0.2 {}
T {drive_nb} 125 -7 0 1 0.2 0.2 {}
T {drive_pb} 125 33 0 1 0.2 0.2 {}
T {cancel_nb} 125 73 0 1 0.2 0.2 {}
T {cancel_pb} 125 113 0 1 0.2 0.2 {}
