v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 280 130 280 {}
L 4 -130 -20 -130 280 {}
L 4 130 -20 130 280 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inp dir=in}
L 4 -150 0 -130 0 {}
T {inp} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=inn dir=in}
L 4 -150 20 -130 20 {}
T {inn} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=outp dir=out}
L 4 150 0 130 0 {}
T {outp} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=outn dir=out}
L 4 150 20 130 20 {}
T {outn} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=q4 dir=in}
L 4 -150 40 -130 40 {}
T {q4} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=q3 dir=in}
L 4 -150 60 -130 60 {}
T {q3} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=q2 dir=in}
L 4 -150 80 -130 80 {}
T {q2} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=q1 dir=in}
L 4 -150 100 -130 100 {}
T {q1} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=q0 dir=in}
L 4 -150 120 -130 120 {}
T {q0} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=vcm dir=in}
L 4 -150 140 -130 140 {}
T {vcm} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=vbp dir=in}
L 4 -150 160 -130 160 {}
T {vbp} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vbo dir=in}
L 4 -150 180 -130 180 {}
T {vbo} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=vbn dir=in}
L 4 -150 200 -130 200 {}
T {vbn} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=vbc dir=in}
L 4 -150 220 -130 220 {}
T {vbc} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=vdd dir=inout}
L 4 -150 240 -130 240 {}
T {vdd} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=vss dir=inout}
L 4 -150 260 -130 260 {}
T {vss} -125 256 0 0 0.2 0.2 {}
T {@symname} -60 285 0 0 0.3 0.3 {}
T {@name} -130 -40 0 0 0.3 0.3 {}
