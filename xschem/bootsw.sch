v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-VGS bootstrapped nfet switch, en high = on} -220 -900 0 0 0.6 0.6 {}
T {0.5 pF, 15x the gate node} -230 -460 0 0 0.25 0.25 {layer=8}
T {precharge, long L: hot leakage} 800 -570 0 0 0.25 0.25 {layer=8}
T {2 um, gate up in 1 ns} 570 -460 0 0 0.25 0.25 {layer=8}
T {beats M7 at turn-off; L 0.5 keeps
hot leakage off the switched node} 10 -570 0 0 0.25 0.25 {layer=8}
T {small, starts pgate pull-down} -160 -230 0 0 0.25 0.25 {layer=8}
T {weak, pgate to bot, yields at turn-off} 120 -125 0 0 0.25 0.25 {layer=8}
T {2 um, fast bottom reset} -220 -30 0 0 0.25 0.25 {layer=8}
T {small, charges boost bottom only} 150 50 0 0 0.25 0.25 {layer=8}
T {cascode, keeps vin + vdd off M10} 540 -290 0 0 0.25 0.25 {layer=8}
T {long L: hot leakage off gate} 840 -30 0 0 0.25 0.25 {layer=8}
T {1 um: mid at vdd as the gate rises,
so M9 stands off vin only} 1180 -160 0 0 0.25 0.25 {layer=8}
T {W 6: about 150 Ohm at tt} 540 120 0 0 0.25 0.25 {layer=8}
T {20 kOhm slows M8's turn-off, so M6 holds
pgate while M8's channel charge leaves} -250 -410 0 0 0.25 0.25 {layer=8}
T {fast M8 turn-on at turn-off} -150 -300 0 0 0.25 0.25 {layer=8}
T {dummy, takes M11's channel
charge off mid at turn-off} 1090 -90 0 0 0.25 0.25 {layer=8}
N -200 -660 1200 -660 {}
N 700 -660 700 -590 {}
N 700 -560 700 -530 {}
N 700 -530 700 -480 {}
N 500 -450 500 -420 {}
N 500 -480 500 -450 {}
N 0 -480 500 -480 {}
N 500 -480 700 -480 {}
N 160 -430 160 -410 {}
N 100 -380 120 -380 {}
N 80 -380 100 -380 {}
N 80 -380 80 -360 {}
N 1040 -130 1040 -160 {}
N 1040 -70 1070 -70 {}
N 1070 -70 1070 -130 {}
N 1040 -130 1070 -130 {}
N 100 -220 120 -220 {}
N 160 -350 160 -300 {}
N 160 -300 160 -250 {}
N 380 -300 380 -250 {}
N 440 -420 460 -420 {}
N 440 -420 440 -300 {}
N 160 -300 270 -300 {}
N 270 -300 380 -300 {}
N 380 -300 440 -300 {}
N 40 -60 60 -60 {}
N 0 -30 0 -10 {}
N 0 -420 0 -150 {}
N 0 -150 0 -90 {}
N 160 -190 160 -150 {}
N 380 -190 380 -150 {}
N 300 -150 300 -70 {}
N 0 -150 160 -150 {}
N 160 -150 300 -150 {}
N 300 -150 380 -150 {}
N 500 -390 500 -340 {}
N 500 -340 500 -220 {}
N 500 -220 500 -100 {}
N 500 -100 500 -40 {}
N 500 -40 500 60 {}
N 740 -560 780 -560 {}
N 780 -560 780 -340 {}
N 500 -340 780 -340 {}
N 780 -340 900 -340 {}
N 420 -220 500 -220 {}
N 340 -40 500 -40 {}
N 900 -340 900 -250 {}
N 840 -220 860 -220 {}
N 840 -100 860 -100 {}
N 900 -70 900 -50 {}
N 1100 -660 1100 -220 {}
N 1140 -190 1160 -190 {}
N 900 -190 900 -160 {}
N 900 -160 900 -130 {}
N 900 -160 1040 -160 {}
N 1040 -160 1100 -160 {}
N -200 100 300 100 {}
N 300 100 470 100 {}
N 300 -10 300 100 {}
N 530 100 1200 100 {}
C {iopin.sym} -200 100 0 1 {name=p1 lab=in}
C {iopin.sym} 1200 100 0 0 {name=p2 lab=out}
C {ipin.sym} -160 -820 0 0 {name=p3 lab=en}
C {ipin.sym} -160 -800 0 0 {name=p4 lab=en_b}
C {iopin.sym} -60 -820 0 0 {name=p5 lab=vdd}
C {iopin.sym} -60 -800 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 500 80 1 0 {name=M1
L=0.15
W=6
body=vss
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -450 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -40 0 1 {name=M2
L=0.15
W=1
body=vss
nf=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 20 -60 0 1 {name=M3
L=0.15
W=2
body=vss
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -560 2 0 {name=M4
L=0.5
W=1
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -420 0 0 {name=M5
L=0.15
W=2
nf=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 140 -220 0 0 {name=M6
L=0.15
W=0.5
body=vss
nf=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 -220 0 1 {name=M7
L=1
W=0.42
body=vss
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 140 -380 0 0 {name=M8
L=0.5
W=1
body=vdd
nf=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 880 -220 0 0 {name=M9
L=0.15
W=1
body=vss
nf=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 880 -100 0 0 {name=M10
L=0.5
W=1
body=vss
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -190 0 1 {name=M11
L=0.15
W=1
body=vdd
nf=1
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
C {lab_pin.sym} -200 -660 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 250 -480 0 0 {name=l2 sig_type=std_logic lab=top}
C {lab_pin.sym} 160 -430 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -440 3 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 100 -220 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_wire.sym} 270 -300 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 60 -60 0 1 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 0 -10 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 -150 0 0 {name=l10 sig_type=std_logic lab=bot}
C {lab_wire.sym} 640 -340 0 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 840 -220 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -100 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 900 -50 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -190 0 1 {name=l16 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 1000 -160 0 0 {name=l17 sig_type=std_logic lab=mid}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 -410 0 0 {name=R8
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 60 -330 0 0 {name=M14
L=0.15
W=0.42
body=vss
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -100 0 0 {name=M13
L=0.15
W=0.5
body=mid
nf=1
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
C {lab_pin.sym} 60 -410 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -330 0 0 {name=l19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 80 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -100 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_wire.sym} 90 -380 0 0 {name=l22 sig_type=std_logic lab=en_pu}
