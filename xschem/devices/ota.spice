* folded-cascode OTA, pfet pair in weak inversion
.subckt ota inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss
*.PININFO inp:I inn:I outp:O outn:O cmfb:I vbp:I vbpc:I vbn:I vbnc:I vdd:B vss:B

* tail at source density, uncascoded
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=92 nf=16 ad=13.34 as=15.0075 pd=96.64 ps=108.72

* pair halves, 1000 um2 a side
XMP1a fn inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=1000 nf=250 ad=145 as=146.16 pd=1072.5 ps=1081.08
XMP1b fn inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=1000 nf=250 ad=145 as=146.16 pd=1072.5 ps=1081.08
XMP2a fp inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=1000 nf=250 ad=145 as=146.16 pd=1072.5 ps=1081.08
XMP2b fp inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=1000 nf=250 ad=145 as=146.16 pd=1072.5 ps=1081.08

* sources VOV 0.3, 230 um2
XMS1 sn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=46 nf=8 ad=6.67 as=8.3375 pd=48.32 ps=60.4
XMS2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=46 nf=8 ad=6.67 as=8.3375 pd=48.32 ps=60.4

* pmos cascodes, own wells lift vbpc
XMC1 outn vbpc sn sn sky130_fd_pr__pfet_01v8 L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMC2 outp vbpc sp sp sky130_fd_pr__pfet_01v8 L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* nmos cascodes, L 2 for gain
XMK1 outn vbnc fn vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMK2 outp vbnc fp vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* sink halves on vbn, VOV 0.18
XMN1a fn vbn vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
XMN2a fp vbn vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* sink halves steered by cmfb
XMN1b fn cmfb vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
XMN2b fp cmfb vss vss sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

.ends
