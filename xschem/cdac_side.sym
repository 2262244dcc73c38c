v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 80 -100 100 -100 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 80 -80 100 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 80 80 100 80 {}
L 7 80 100 100 100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=top dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vin dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=gate dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=vres dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=seg[14:0] dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fine[6:0] dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=aux[6:0] dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=range_hiz dir=in}
B 5 97.5 77.5 102.5 82.5 {name=vdda dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -140 0 0 0.25 0.25 {}
