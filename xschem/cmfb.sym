v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -100 120 -100 120 100 -120 100 -120 -100 {}
L 4 -140 40 -120 40 {}
T {outp} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=outp dir=in}
L 4 -140 -40 -120 -40 {}
T {outn} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=outn dir=in}
L 4 120 0 140 0 {}
T {cmfb} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=cmfb dir=out}
L 4 -20 -120 -20 -100 {}
T {vcmo} -14 -95 1 0 0.2 0.2 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vcmo dir=in}
L 4 20 -120 20 -100 {}
T {vbcm} 26 -95 1 0 0.2 0.2 {}
B 5 17.5 -122.5 22.5 -117.5 {name=vbcm dir=in}
L 4 -60 100 -60 120 {}
T {p1} -54 95 1 1 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=p1 dir=in}
L 4 -20 100 -20 120 {}
T {p1_b} -14 95 1 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=p1_b dir=in}
L 4 20 100 20 120 {}
T {p2} 26 95 1 1 0.2 0.2 {}
B 5 17.5 117.5 22.5 122.5 {name=p2 dir=in}
L 4 60 100 60 120 {}
T {p2_b} 66 95 1 1 0.2 0.2 {}
B 5 57.5 117.5 62.5 122.5 {name=p2_b dir=in}
L 4 100 100 100 120 {}
T {init} 106 95 1 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=init dir=in}
L 4 -100 -120 -100 -100 {}
T {vdd} -94 -95 1 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
L 4 -100 100 -100 120 {}
T {vss} -94 95 1 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
T {@symname} 125 105 0 0 0.25 0.25 {}
T {@name} 125 -125 0 0 0.25 0.25 {}
