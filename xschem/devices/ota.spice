* folded-cascode OTA, pfet pair in weak inversion
.subckt ota inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss
*.PININFO inp:I inn:I outp:O outn:O cmfb:I vbp:I vbpc:I vbn:I vbnc:I vdd:B vss:B

* tail at source density, 16 fingers of 15 um
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=240 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22

* pair: four 250 um2 units a side for an ABBA/BAAB quad, 5 um fingers
XMP1a fn inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMP1b fn inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMP1c fn inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMP1d fn inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMP2a fp inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMP2b fp inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMP2c fp inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMP2d fp inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58

* sources VOV 0.2 at L 6: 720 um2 keeps their offset term, 10 um fingers
XMS1 sn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMS2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* pmos cascodes VOV 0.1, own wells lift vbpc
XMC1 outn vbpc sn sn sky130_fd_pr__pfet_01v8 L=1 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XMC2 outp vbpc sp sp sky130_fd_pr__pfet_01v8 L=1 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* nmos cascodes, L 3 for edge gain; wider adds fold-node C and noise
XMK1 outn vbnc fn vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMK2 outp vbnc fp vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* sink halves on vbn, VOV 0.18, 14 um fingers
XMN1a fn vbn vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
XMN2a fp vbn vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* sink halves steered by cmfb
XMN1b fn cmfb vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
XMN2b fp cmfb vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

.ends
