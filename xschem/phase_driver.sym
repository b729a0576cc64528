v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=allpass dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=trip dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=drive_n dir=out}
B 5 147.5 17.5 152.5 22.5 {name=drive_p dir=out}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {allpass} -125 -27 0 0 0.2 0.2 {}
T {trip} -125 13 0 0 0.2 0.2 {}
T {drive_n} 125 -27 0 1 0.2 0.2 {}
T {drive_p} 125 13 0 1 0.2 0.2 {}
