* input common-mode reference: pair replica under a tail replica, buffered
.subckt vcmibuf iref vbp vcmi cs cs_in vdd vss
*.PININFO iref:I vbp:I vcmi:O cs:O cs_in:I vdd:B vss:B

* like 100 kOhm units, tail headroom 2/9 vdd
XR1 vss r1 vss sky130_fd_pr__res_high_po_0p35 L=100
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 L=100
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 L=100
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 L=100
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 L=100
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 L=100
XR7 r6 rref vss sky130_fd_pr__res_high_po_0p35 L=100
XR8 rref r8 vss sky130_fd_pr__res_high_po_0p35 L=100
XR9 r8 vdd vss sky130_fd_pr__res_high_po_0p35 L=100

* tail replica, one tail finger
XM1 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pair replica diode, 15 nA/um
XM2 vcmi vcmi cs cs sky130_fd_pr__pfet_01v8 L=0.5 W=248 nf=62 ad=35.96 as=37.12 pd=265.98 ps=274.56

* error pair holds cs at rref; cs and cs_in are joined by the parent, so that
* a loop bench can open the loop between them
* long pair, strong inversion: half the weak-inversion gm keeps the loop's
* unity gain well below the follower's pole with 18 pF on vcmi
XM3 o1 cs_in ta vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 d1 rref ta vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one sink finger, 7.5 uA tail
XM5 ta iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* lvt loads keep pair in saturation
XM6 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole, about 1.8 pF
XC1 o1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* weak-inversion follower, 1/gm 1.2k
XM8 vdd o1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* five sink fingers, 37.5 uA
XM9 vcmi iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=70 nf=5 ad=12.18 as=12.18 pd=85.74 ps=85.74
.ends
