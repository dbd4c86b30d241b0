* wide-swing cascode bias and common-mode references
.subckt bias iref vbp vbpc vbn vbnc vbcm vcmi vdd vss
*.PININFO iref:I vbp:O vbpc:O vbn:O vbnc:O vbcm:O vcmi:O vdd:B vss:B

* sink replica, 10 uA
XM1 yn iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=18.67 nf=1 ad=5.4143 as=5.4143 pd=37.92 ps=37.92
* cascode replica at 10 uA
XM2 iref vbnc yn vss sky130_fd_pr__nfet_01v8 L=2 W=26.67 nf=5 ad=4.6406 as=4.6406 pd=33.744 ps=33.744

* iref path while vdd is low: the cascode is off until vbnc is up, the source
* then charges iref (1 kV in the bench). Off at bias: VGS 0.35 to 0.55 V, 1/64 XM1's W/L
XM40 iref iref yn vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 30 kOhm keeps the sinks' kicks off iref; no capacitor, so vbn settles
* in about 0.2 us behind the sinks' 5 pF of gate
XR1 iref vbn vss sky130_fd_pr__res_high_po_0p35 L=5

* vbp branch sink, one sink finger
XM3 vbp iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* source replica, two fingers, 7.5 uA
XM4 pu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=11.5 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
* cascode replica, well on source
XM5 vbp vbpc pu pu sky130_fd_pr__pfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* vbpc branch sink, one sink finger
XM6 vbpc iref vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* triode, source VSD vdsat+0.1
XM7 pw vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode replica diode, well on source
XM8 vbpc vbpc pw pw sky130_fd_pr__pfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* vbnc branch source, cascoded, 7.5 uA
XM9 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=11.5 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
XM10 vbnc vbpc nu nu sky130_fd_pr__pfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* cascode replica diode, 7.5 uA
XM11 vbnc vbnc zn vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* triode, sink VDS vdsat+0.08
XM12 zn vbnc vss vss sky130_fd_pr__nfet_01v8 L=7 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* vbcm replica: a quarter of one OTA half in sampling, so vbcm is the cmfb
* level that balances the OTA with its outputs at vcmo, and the init preset
* lands where the CMFB settles
* tail finger and pair replica at the OTA's tail headroom
XM13 ct vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=11.5 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
XM14 rf vcmi ct ct sky130_fd_pr__pfet_01v8 L=0.5 W=496 nf=124 ad=71.92 as=72.5 pd=531.96 ps=536.24
* source finger and cascode, well on source
XM15 rs vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=11.5 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
XM16 vbcm vbpc rs rs sky130_fd_pr__pfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* nmos cascode, vbcm on its drain
XM17 vbcm vbnc rf vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* sink halves, the steered one diode-connected through the cascode
XM18 rf vbn vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM19 rf vbcm vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* input common-mode reference, loop closed here
Xvcmi iref vbp vcmi cs cs vdd vss vcmibuf
.ends
