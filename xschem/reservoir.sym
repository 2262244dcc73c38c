v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vref dir=inout}
L 7 -120 -20 -100 -20 {}
T {vref} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vres dir=inout}
L 7 100 -20 120 -20 {}
T {vres} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=rechg dir=in}
L 7 -120 20 -100 20 {}
T {rechg} -95 14 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
L 7 0 -80 0 -60 {}
T {vdda} 5 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} 60 -90 0 0 0.25 0.25 {}
