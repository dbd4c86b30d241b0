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

* 30 kOhm keeps the sinks' kicks off iref; no capacitor, so vbn settles
* in about 0.2 us behind the sinks' 5 pF of gate
XR1 iref vbn vss sky130_fd_pr__res_high_po_0p35 L=5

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

* vbcm replica: a quarter of one OTA half in sampling, so vbcm is the cmfb
* level that balances the OTA with its outputs at vcmo, and the init preset
* lands where the CMFB settles
* two tail fingers and one pair unit at the OTA's tail headroom
XM13 ct vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XM14 rf vcmi ct ct sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
* three source fingers and cascode, well on source
XM15 rs vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM16 vbcm vbpc rs rs sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* nmos cascode, vbcm on its drain
XM17 vbcm vbnc rf vss sky130_fd_pr__nfet_01v8 L=3 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* sink halves, the steered one diode-connected through the cascode
XM18 rf vbn vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM19 rf vbcm vss vss sky130_fd_pr__nfet_01v8 L=7 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* input common-mode reference, loop closed here
Xvcmi iref vbp vcmi cs cs vdd vss vcmibuf
.ends
