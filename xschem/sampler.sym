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
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 77.5 -2.5 82.5 2.5 {name=bp_p dir=inout}
L 4 60 0 80 0 {}
T {bp_p} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=bp_n dir=inout}
L 4 60 20 80 20 {}
T {bp_n} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=xp dir=inout}
L 4 60 40 80 40 {}
T {xp} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=xn dir=inout}
L 4 60 60 80 60 {}
T {xn} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=outp dir=inout}
L 4 60 80 80 80 {}
T {outp} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=outn dir=inout}
L 4 60 100 80 100 {}
T {outn} 55 94 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcmi dir=in}
L 4 -80 0 -60 0 {}
T {vcmi} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p1e dir=in}
L 4 -80 20 -60 20 {}
T {p1e} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p1e_b dir=in}
L 4 -80 40 -60 40 {}
T {p1e_b} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p1 dir=in}
L 4 -80 60 -60 60 {}
T {p1} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=p1_b dir=in}
L 4 -80 80 -60 80 {}
T {p1_b} -55 74 0 0 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=vdd dir=inout}
L 4 60 120 80 120 {}
T {vdd} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
L 4 60 140 80 140 {}
T {vss} 55 134 0 1 0.2 0.2 {}
T {@symname} -30 165 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
