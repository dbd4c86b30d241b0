v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, pfet pair in weak inversion} -1000 -1000 0 0 0.6 0.6 {}
T {tail at source density, 16 fingers of 15 um} 80 -725 0 0 0.25 0.25 {layer=8}
T {sink halves steered by cmfb} -680 -160 0 0 0.25 0.25 {layer=8}
T {sources VOV 0.2 at L 6: 720 um2 keeps their offset term, 10 um fingers} 1080 -685 0 0 0.25 0.25 {layer=8}
T {pmos cascodes VOV 0.1, own wells lift vbpc} 1080 -585 0 0 0.25 0.25 {layer=8}
T {nmos cascodes, L 3 for edge gain; wider adds fold-node C and noise} 1080 -425 0 0 0.25 0.25 {layer=8}
T {sink halves on vbn, VOV 0.18, 14 um fingers} 1080 -225 0 0 0.25 0.25 {layer=8}
T {pair: four 250 um2 units a side for an ABBA/BAAB quad, 5 um fingers} -560 -300 0 0 0.25 0.25 {layer=8}
N -960 -760 960 -760 {}
N -960 -60 960 -60 {}
N 0 -760 0 -710 {}
N -60 -680 -40 -680 {}
N 0 -650 0 -540 {}
N -640 -470 -640 -440 {}
N -640 -540 -640 -470 {}
N -640 -410 -640 -340 {}
N -700 -440 -680 -440 {}
N -700 -440 -700 -380 {}
N -500 -470 -500 -440 {}
N -500 -540 -500 -470 {}
N -500 -410 -500 -340 {}
N -560 -440 -540 -440 {}
N -560 -440 -560 -380 {}
N -360 -470 -360 -440 {}
N -360 -540 -360 -470 {}
N -360 -410 -360 -340 {}
N -420 -440 -400 -440 {}
N -420 -440 -420 -380 {}
N -220 -470 -220 -440 {}
N -220 -540 -220 -470 {}
N -220 -410 -220 -340 {}
N -280 -440 -260 -440 {}
N -280 -440 -280 -380 {}
N -760 -380 -700 -380 {}
N -700 -380 -560 -380 {}
N -560 -380 -420 -380 {}
N -420 -380 -280 -380 {}
N -900 -760 -900 -710 {}
N -960 -680 -940 -680 {}
N -900 -650 -900 -610 {}
N -900 -610 -900 -580 {}
N -960 -580 -940 -580 {}
N -900 -550 -900 -500 {}
N -900 -500 -900 -450 {}
N -1060 -500 -900 -500 {}
N -960 -420 -940 -420 {}
N -900 -390 -900 -340 {}
N -900 -340 -760 -340 {}
N -760 -340 -640 -340 {}
N -640 -340 -500 -340 {}
N -500 -340 -360 -340 {}
N -360 -340 -220 -340 {}
N -900 -340 -900 -250 {}
N -900 -190 -900 -60 {}
N -960 -220 -940 -220 {}
N -760 -340 -760 -250 {}
N -760 -190 -760 -60 {}
N -720 -220 0 -220 {}
N 640 -470 640 -440 {}
N 640 -540 640 -470 {}
N 640 -410 640 -340 {}
N 680 -440 700 -440 {}
N 700 -440 700 -380 {}
N 500 -470 500 -440 {}
N 500 -540 500 -470 {}
N 500 -410 500 -340 {}
N 540 -440 560 -440 {}
N 560 -440 560 -380 {}
N 360 -470 360 -440 {}
N 360 -540 360 -470 {}
N 360 -410 360 -340 {}
N 400 -440 420 -440 {}
N 420 -440 420 -380 {}
N 220 -470 220 -440 {}
N 220 -540 220 -470 {}
N 220 -410 220 -340 {}
N 260 -440 280 -440 {}
N 280 -440 280 -380 {}
N 700 -380 760 -380 {}
N 560 -380 700 -380 {}
N 420 -380 560 -380 {}
N 280 -380 420 -380 {}
N 900 -760 900 -710 {}
N 940 -680 960 -680 {}
N 900 -650 900 -610 {}
N 900 -610 900 -580 {}
N 940 -580 960 -580 {}
N 900 -550 900 -500 {}
N 900 -500 900 -450 {}
N 900 -500 1060 -500 {}
N 940 -420 960 -420 {}
N 900 -390 900 -340 {}
N 760 -340 900 -340 {}
N 640 -340 760 -340 {}
N 500 -340 640 -340 {}
N 360 -340 500 -340 {}
N 220 -340 360 -340 {}
N 900 -340 900 -250 {}
N 900 -190 900 -60 {}
N 940 -220 960 -220 {}
N 760 -340 760 -250 {}
N 760 -190 760 -60 {}
N 0 -220 720 -220 {}
N -640 -540 -500 -540 {}
N -500 -540 -360 -540 {}
N -360 -540 -220 -540 {}
N -220 -540 0 -540 {}
N 0 -540 220 -540 {}
N 220 -540 360 -540 {}
N 360 -540 500 -540 {}
N 500 -540 640 -540 {}
N 0 -220 0 -160 {}
C {ipin.sym} -760 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} 760 -380 0 1 {name=p2 lab=inn}
C {opin.sym} 1060 -500 0 0 {name=p3 lab=outp}
C {opin.sym} -1060 -500 0 1 {name=p4 lab=outn}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -960 -920 0 0 {name=p6 lab=vbp}
C {ipin.sym} -960 -900 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -960 -880 0 0 {name=p8 lab=vbn}
C {ipin.sym} -960 -860 0 0 {name=p9 lab=vbnc}
C {iopin.sym} -860 -920 0 0 {name=p10 lab=vdd}
C {iopin.sym} -860 -900 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -680 0 0 {name=MT
L=6
W=240
body=vdd
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -660 -440 0 0 {name=MP1a
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -520 -440 0 0 {name=MP1b
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -380 -440 0 0 {name=MP1c
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -240 -440 0 0 {name=MP1d
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 660 -440 0 1 {name=MP2a
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 520 -440 0 1 {name=MP2b
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -440 0 1 {name=MP2c
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 240 -440 0 1 {name=MP2d
L=0.5
W=500
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} -920 -680 0 0 {name=MS1
L=6
W=120
body=vdd
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 920 -680 0 1 {name=MS2
L=6
W=120
body=vdd
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -920 -580 0 0 {name=MC1
L=1
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 920 -580 0 1 {name=MC2
L=1
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -920 -420 0 0 {name=MK1
L=3
W=80
body=vss
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 920 -420 0 1 {name=MK2
L=3
W=80
body=vss
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -920 -220 0 0 {name=MN1a
L=7
W=56
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 920 -220 0 1 {name=MN2a
L=7
W=56
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -740 -220 0 1 {name=MN1b
L=7
W=56
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 740 -220 0 0 {name=MN2b
L=7
W=56
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -960 -760 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -960 -60 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -680 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 0 -560 0 0 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} -960 -680 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -900 -630 0 0 {name=l6 sig_type=std_logic lab=sn}
C {lab_pin.sym} -960 -580 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -960 -420 0 0 {name=l8 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} -830 -340 0 0 {name=l9 sig_type=std_logic lab=fn}
C {lab_pin.sym} -960 -220 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 -680 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 900 -630 0 0 {name=l12 sig_type=std_logic lab=sp}
C {lab_pin.sym} 960 -580 0 1 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 960 -420 0 1 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 830 -340 0 0 {name=l15 sig_type=std_logic lab=fp}
C {lab_pin.sym} 960 -220 0 1 {name=l16 sig_type=std_logic lab=vbn}
