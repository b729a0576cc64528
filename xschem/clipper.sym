v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 -130 100 130 100 {}
L 4 -130 -100 -130 100 {}
L 4 130 -100 130 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 130 -60 150 -60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -152.5 -62.5 -147.5 -57.5 {name=drive_n dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=drive_p dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=cancel_n dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=cancel_p dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=node dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {drive_n} -125 -67 0 0 0.2 0.2 {}
T {drive_p} -125 -27 0 0 0.2 0.2 {}
T {cancel_n} -125 13 0 0 0.2 0.2 {}
T {cancel_p} -125 53 0 0 0.2 0.2 {}
T {node} 125 -67 0 1 0.2 0.2 {}
