* wide-swing cascode bias and common-mode references
.subckt bias iref vbp vbpc vbn vbnc vbcm vcmi vdd vss
*.PININFO iref:I vbp:O vbpc:O vbn:O vbnc:O vbcm:O vcmi:O vdd:B vss:B

* sink replica, 10 uA
XM1 yn iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=18.67 nf=1 ad=5.4143 as=5.4143 pd=37.92 ps=37.92
* cascode replica at 10 uA
XM2 iref vbnc yn vss sky130_fd_pr__nfet_01v8 L=3 W=26.67 nf=5 ad=4.6406 as=4.6406 pd=33.744 ps=33.744

* iref path while vdd is low: the cascode is off until vbnc is up, the source
* then charges iref (1 kV in the bench). Off at bias: VGS 0.35 to 0.55 V, 1/64 XM1's W/L
XM40 iref iref yn vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RC copies, no DC error
XR1 iref vbn vss sky130_fd_pr__res_high_po_0p35 L=50
XC1 vbn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
* 5 kOhm, recovers init share fast
XR2 iref vbcm vss sky130_fd_pr__res_high_po_0p35 L=5
XC2 vbcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* vbp branch sink, one sink finger
XM3 vbp iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* source replica, three source fingers, 7.5 uA
XM4 pu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* cascode replica, well on source
XM5 vbp vbpc pu pu sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* vbpc branch sink, one sink finger
XM6 vbpc iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* triode, source VSD vdsat+0.08
XM7 pw vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode replica diode, well on source
XM8 vbpc vbpc pw pw sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* vbnc branch source, cascoded, 7.5 uA
XM9 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM10 vbnc vbpc nu nu sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* cascode replica diode, 7.5 uA
XM11 vbnc vbnc zn vss sky130_fd_pr__nfet_01v8 L=3 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* triode, sink VDS vdsat+0.1: sink ro for gain,
* the nmos cascode keeps 50 mV at outn 0.55 V
XM12 zn vbnc vss vss sky130_fd_pr__nfet_01v8 L=7 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* like 100 kOhm units, tail headroom 2/9 vdd
XR3 vss r1 vss sky130_fd_pr__res_high_po_0p35 L=100
XR4 r1 r2 vss sky130_fd_pr__res_high_po_0p35 L=100
XR5 r2 r3 vss sky130_fd_pr__res_high_po_0p35 L=100
XR6 r3 r4 vss sky130_fd_pr__res_high_po_0p35 L=100
XR7 r4 r5 vss sky130_fd_pr__res_high_po_0p35 L=100
XR8 r5 r6 vss sky130_fd_pr__res_high_po_0p35 L=100
XR9 r6 rref vss sky130_fd_pr__res_high_po_0p35 L=100
XR10 rref r8 vss sky130_fd_pr__res_high_po_0p35 L=100
XR11 r8 vdd vss sky130_fd_pr__res_high_po_0p35 L=100

* tail replica, one tail finger
XM13 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pair replica diode, 15 nA/um
XM14 vcmi vcmi cs cs sky130_fd_pr__pfet_01v8 L=0.5 W=248 nf=62 ad=35.96 as=37.12 pd=265.98 ps=274.56

* error pair holds cs at rref
XM15 o1 cs ta vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM16 d1 rref ta vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* one sink finger, 7.5 uA tail
XM17 ta iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* lvt loads keep pair in saturation
XM18 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM19 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole, about 1 pF
XC3 o1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* weak-inversion follower, 1/gm 1.2k
XM20 vdd o1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* five sink fingers, 37.5 uA
XM21 vcmi iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=70 nf=5 ad=12.18 as=12.18 pd=85.74 ps=85.74

* vbp kickback, 1.85 pF
XC6 vbp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* vbpc kickback, 1.85 pF
XC7 vbpc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* vbn kickback, 3.7 pF more
XC8 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC9 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* vbcm refresh dumps, 11 pF more
XC10 vbcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC11 vbcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC12 vbcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC13 vbcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC14 vbcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC15 vbcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* vbnc cascode kickback, 44 pF
XC16 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC17 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC18 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC19 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC20 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC21 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC22 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC23 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC24 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC25 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC26 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC27 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC28 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC29 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC30 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC31 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC32 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC33 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC34 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC35 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC36 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC37 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC38 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC39 vbnc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends
