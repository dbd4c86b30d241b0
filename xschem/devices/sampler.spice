* bottom-plate sampler: Cs, top-plate switches, output short
.subckt sampler bp_p bp_n xp xn outp outn vcmi p1e p1e_b p1 p1_b vdd vss
*.PININFO bp_p:B bp_n:B xp:B xn:B outp:B outn:B vcmi:I p1e:I p1e_b:I p1:I p1_b:I vdd:B vss:B

* 6 pF: four 1.5 pF units
XC1 xp bp_p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XC2 xp bp_p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XC3 xp bp_p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XC4 xp bp_p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1

* mirror of the positive side
XC5 xn bp_n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XC6 xn bp_n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XC7 xn bp_n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XC8 xn bp_n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1

* 1 um: small charge, low leakage
XM1 vcmi p1e xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 vcmi p1e xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um, nf=1 keeps halves equal
XM3 xp p1e xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt gate conducts at 1.62 V
XM4 outp p1 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 outp p1_b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated plate and wiring parasitics
Cwbpp bp_p vss 75f
Cwbpn bp_n vss 75f
Cwxp xp vss 10f
Cwxn xn vss 10f
.ends
