v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
T {iref} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iref dir=in}
L 4 -120 20 -100 20 {}
T {vbp} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vbp dir=in}
L 4 100 0 120 0 {}
T {vcmi} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcmi dir=out}
L 4 40 60 40 80 {}
T {cs} 46 55 1 1 0.2 0.2 {}
B 5 37.5 77.5 42.5 82.5 {name=cs dir=out}
L 4 0 60 0 80 {}
T {cs_in} 6 55 1 1 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=cs_in dir=in}
L 4 -60 -80 -60 -60 {}
T {vdd} -54 -55 1 0 0.2 0.2 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vdd dir=inout}
L 4 -60 60 -60 80 {}
T {vss} -54 55 1 1 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
L 4 0 -80 0 -60 {}
T {pd} 6 -55 1 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=pd dir=in}
T {@symname} 105 65 0 0 0.25 0.25 {}
T {@name} 105 -85 0 0 0.25 0.25 {}
