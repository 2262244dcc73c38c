v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 160 -130 160 -130 -10 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=inp dir=in}
L 4 -150 10 -130 10 {}
T {inp} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=inn dir=in}
L 4 -150 30 -130 30 {}
T {inn} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=clk dir=in}
L 4 -150 50 -130 50 {}
T {clk} -125 44 0 0 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=outp dir=out}
L 4 130 70 150 70 {}
T {outp} 125 64 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=outn dir=out}
L 4 130 90 150 90 {}
T {outn} 125 84 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=vdda dir=inout}
L 4 130 110 150 110 {}
T {vdda} 125 104 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=vss dir=inout}
L 4 130 130 150 130 {}
T {vss} 125 124 0 1 0.2 0.2 {}
