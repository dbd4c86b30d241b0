v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=phi1 dir=in}
L 4 -80 0 -60 0 {}
T {phi1} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=phi2 dir=in}
L 4 -80 20 -60 20 {}
T {phi2} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=run dir=in}
L 4 -80 40 -60 40 {}
T {run} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=init dir=in}
L 4 -80 60 -60 60 {}
T {init} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rst_n dir=in}
L 4 -80 80 -60 80 {}
T {rst_n} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=p1e dir=out}
L 4 60 0 80 0 {}
T {p1e} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=p1e_b dir=out}
L 4 60 20 80 20 {}
T {p1e_b} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=p1d dir=out}
L 4 60 40 80 40 {}
T {p1d} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=p1d_b dir=out}
L 4 60 60 80 60 {}
T {p1d_b} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=p1 dir=out}
L 4 60 80 80 80 {}
T {p1} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=p1_b dir=out}
L 4 60 100 80 100 {}
T {p1_b} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=p2 dir=out}
L 4 60 120 80 120 {}
T {p2} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=p2_b dir=out}
L 4 60 140 80 140 {}
T {p2_b} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=preset dir=out}
L 4 60 160 80 160 {}
T {preset} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=vdd dir=inout}
L 4 60 180 80 180 {}
T {vdd} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=vss dir=inout}
L 4 60 200 80 200 {}
T {vss} 55 194 0 1 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=pd dir=in}
L 4 -80 100 -60 100 {}
T {pd} -55 94 0 0 0.2 0.2 {}
T {@symname} -30 225 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
