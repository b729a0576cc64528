v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 -130 520 130 520 {}
L 4 -130 -40 -130 520 {}
L 4 130 -40 130 520 {}
L 4 0 -60 0 -40 {}
L 4 0 520 0 540 {}
L 4 -150 0 -130 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 537.5 2.5 542.5 {name=vss dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=ref dir=in}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=drive_na0 dir=out}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=drive_pa0 dir=out}
L 4 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=drive_na1 dir=out}
L 4 130 120 150 120 {}
B 5 147.5 117.5 152.5 122.5 {name=drive_pa1 dir=out}
L 4 130 160 150 160 {}
B 5 147.5 157.5 152.5 162.5 {name=drive_na2 dir=out}
L 4 130 200 150 200 {}
B 5 147.5 197.5 152.5 202.5 {name=drive_pa2 dir=out}
L 4 130 240 150 240 {}
B 5 147.5 237.5 152.5 242.5 {name=drive_nb0 dir=out}
L 4 130 280 150 280 {}
B 5 147.5 277.5 152.5 282.5 {name=drive_pb0 dir=out}
L 4 130 320 150 320 {}
B 5 147.5 317.5 152.5 322.5 {name=drive_nb1 dir=out}
L 4 130 360 150 360 {}
B 5 147.5 357.5 152.5 362.5 {name=drive_pb1 dir=out}
L 4 130 400 150 400 {}
B 5 147.5 397.5 152.5 402.5 {name=drive_nb2 dir=out}
L 4 130 440 150 440 {}
B 5 147.5 437.5 152.5 442.5 {name=drive_pb2 dir=out}
T {@symname} -110 -30 0 0 0.3 0.3 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 502 0 0 0.2 0.2 {}
T {ref} -125 -5 0 0 0.2 0.2 {}
T {drive_na0} 125 -5 0 1 0.2 0.2 {}
T {drive_pa0} 125 35 0 1 0.2 0.2 {}
T {drive_na1} 125 75 0 1 0.2 0.2 {}
T {drive_pa1} 125 115 0 1 0.2 0.2 {}
T {drive_na2} 125 155 0 1 0.2 0.2 {}
T {drive_pa2} 125 195 0 1 0.2 0.2 {}
T {drive_nb0} 125 235 0 1 0.2 0.2 {}
T {drive_pb0} 125 275 0 1 0.2 0.2 {}
T {drive_nb1} 125 315 0 1 0.2 0.2 {}
T {drive_pb1} 125 355 0 1 0.2 0.2 {}
T {drive_nb2} 125 395 0 1 0.2 0.2 {}
T {drive_pb2} 125 435 0 1 0.2 0.2 {}
