v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
L 4 -40 -50 -40 50 {}
L 4 -40 -50 40 0 {}
L 4 -40 50 40 0 {}
T {+} -35 -32 0 0 0.25 0.25 {}
T {-} -35 12 0 0 0.25 0.25 {}
L 4 -120 -40 -100 -40 {}
T {inp} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
L 4 -120 40 -100 40 {}
T {inn} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
L 4 100 40 120 40 {}
T {outp} 95 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=outp dir=out}
L 4 100 -40 120 -40 {}
T {outn} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=out}
L 4 40 100 40 120 {}
T {cmfb} 46 95 1 1 0.2 0.2 {}
B 5 37.5 117.5 42.5 122.5 {name=cmfb dir=in}
L 4 -40 -120 -40 -100 {}
T {vbp} -34 -95 1 0 0.2 0.2 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vbp dir=in}
L 4 0 -120 0 -100 {}
T {vbpc} 6 -95 1 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vbpc dir=in}
L 4 40 -120 40 -100 {}
T {vbn} 46 -95 1 0 0.2 0.2 {}
B 5 37.5 -122.5 42.5 -117.5 {name=vbn dir=in}
L 4 80 -120 80 -100 {}
T {vbnc} 86 -95 1 0 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=vbnc dir=in}
L 4 -80 -120 -80 -100 {}
T {vdd} -74 -95 1 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
L 4 -80 100 -80 120 {}
T {vss} -74 95 1 1 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
T {@symname} 105 105 0 0 0.25 0.25 {}
T {@name} 105 -125 0 0 0.25 0.25 {}
