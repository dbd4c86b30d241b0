* constant-VGS bootstrapped nfet switch, en high = on
.subckt bootsw in out en en_b vdd vss
*.PININFO in:B out:B en:I en_b:I vdd:B vss:B

* W 6: about 150 Ohm at tt
XM1 out gate in vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* 0.5 pF, 15x the gate node
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1

* small, charges boost bottom only
XM2 bot gate in vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um, fast bottom reset
XM3 bot en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge, long L: hot leakage
XM4 vdd gate top top sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2 um, gate up in 1 ns
XM5 gate pgate top top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small, starts pgate pull-down
XM6 pgate en bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak, pgate to bot, yields at turn-off
XM7 pgate gate bot vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* beats XM7 at turn-off; L 0.5 keeps hot leakage off the switched node
XM8 pgate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode, keeps vin + vdd off XM10
XM9 gate vdd mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long L: hot leakage off gate
XM10 mid en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, holds mid near vdd
XM11 vdd en mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wiring and plate parasitics
Cwbot bot vss 10f
Cwgate gate vss 3f
.ends
