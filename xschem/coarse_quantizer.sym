v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 260 -130 260 -130 -10 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vin_p dir=in}
L 4 -150 10 -130 10 {}
T {vin_p} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vin_n dir=in}
L 4 -150 30 -130 30 {}
T {vin_n} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=gate_p dir=in}
L 4 -150 50 -130 50 {}
T {gate_p} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=gate_n dir=in}
L 4 -150 70 -130 70 {}
T {gate_n} -125 64 0 0 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=vres dir=inout}
L 4 130 90 150 90 {}
T {vres} 125 84 0 1 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=cclk dir=in}
L 4 -150 110 -130 110 {}
T {cclk} -125 104 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=csw[5:0] dir=in}
L 4 -150 130 -130 130 {}
T {csw[5:0]} -125 124 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=range_hiz dir=in}
L 4 -150 150 -130 150 {}
T {range_hiz} -125 144 0 0 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=ccmp_p dir=out}
L 4 130 170 150 170 {}
T {ccmp_p} 125 164 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=ccmp_n dir=out}
L 4 130 190 150 190 {}
T {ccmp_n} 125 184 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=vdda dir=inout}
L 4 130 210 150 210 {}
T {vdda} 125 204 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=vss dir=inout}
L 4 130 230 150 230 {}
T {vss} 125 224 0 1 0.2 0.2 {}
