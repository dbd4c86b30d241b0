v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input common-mode reference: pair replica under a tail replica, buffered} -200 -1040 0 0 0.6 0.6 {}
T {like 100 kOhm units, tail headroom 2/9 vdd} 160 -800 0 0 0.25 0.25 {layer=8}
T {lvt loads keep pair in saturation} 750 -610 0 0 0.25 0.25 {layer=8}
T {error pair holds cs at rref; cs and cs_in are joined by the parent,
so that a loop bench can open the loop between them.
Long pair, strong inversion: half the weak-inversion gm keeps the loop's
unity gain well below the follower's pole with 18 pF on vcmi} 420 -940 0 0 0.25 0.25 {layer=8}
T {one sink finger, 7.5 uA tail} 570 -180 0 0 0.25 0.25 {layer=8}
T {dominant pole, about 1.8 pF} 780 -170 0 0 0.25 0.25 {layer=8}
T {weak-inversion follower,
1/gm 1.2k} 1180 -310 0 0 0.25 0.25 {layer=8}
T {tail replica, one tail finger} 1560 -630 0 0 0.25 0.25 {layer=8}
T {pair replica diode, 15 nA/um} 1560 -450 0 0 0.25 0.25 {layer=8}
T {five sink fingers, 37.5 uA} 1500 -130 0 0 0.25 0.25 {layer=8}
T {divider off (1.78 uA) with rref at vss,
so the error pair is off too} 160 -780 0 0 0.25 0.25 {layer=8}
T {follower off in power-down} 780 -290 0 0 0.25 0.25 {layer=8}
T {vcmi held at vss, where the
follower's turn-off would
leave it floating below vss} 1740 -60 0 0 0.25 0.25 {layer=8}
N -120 -840 1760 -840 {}
N -120 0 1760 0 {}
N 40 -80 80 -80 {}
N 40 -160 80 -160 {}
N 40 -240 80 -240 {}
N 40 -320 80 -320 {}
N 40 -400 80 -400 {}
N 40 -480 80 -480 {}
N 40 -560 80 -560 {}
N 40 -640 80 -640 {}
N 40 -720 80 -720 {}
N 100 -50 100 0 {}
N 100 -130 100 -110 {}
N 100 -210 100 -190 {}
N 100 -290 100 -270 {}
N 100 -370 100 -350 {}
N 100 -450 100 -430 {}
N 100 -530 100 -510 {}
N 100 -610 100 -590 {}
N 100 -690 100 -670 {}
N 40 -720 40 -640 {}
N 40 -640 40 -560 {}
N 40 -560 40 -480 {}
N 40 -480 40 -400 {}
N 40 -400 40 -320 {}
N 40 -320 40 -240 {}
N 40 -240 40 -160 {}
N 40 -160 40 -80 {}
N 40 -80 40 0 {}
N 450 -840 450 -630 {}
N 650 -840 650 -630 {}
N 490 -600 550 -600 {}
N 550 -600 610 -600 {}
N 550 -600 550 -530 {}
N 450 -530 550 -530 {}
N 450 -570 450 -530 {}
N 450 -530 450 -430 {}
N 650 -570 650 -500 {}
N 650 -500 650 -430 {}
N 100 -600 300 -600 {}
N 300 -600 300 -400 {}
N 300 -400 410 -400 {}
N 690 -400 740 -400 {}
N 450 -370 450 -320 {}
N 450 -320 550 -320 {}
N 550 -320 650 -320 {}
N 650 -370 650 -320 {}
N 550 -320 550 -270 {}
N 550 -210 550 0 {}
N 490 -240 510 -240 {}
N 880 -230 880 0 {}
N 650 -500 880 -500 {}
N 880 -500 960 -500 {}
N 960 -500 960 -300 {}
N 960 -300 1060 -300 {}
N 880 -500 880 -290 {}
N 1100 -840 1100 -330 {}
N 1400 -840 1400 -650 {}
N 1340 -620 1360 -620 {}
N 1400 -590 1400 -520 {}
N 1400 -520 1400 -470 {}
N 1400 -470 1400 -440 {}
N 1400 -520 1660 -520 {}
N 1440 -440 1480 -440 {}
N 1480 -440 1480 -380 {}
N 1400 -380 1480 -380 {}
N 1400 -410 1400 -380 {}
N 1400 -380 1400 -200 {}
N 1400 -200 1400 -150 {}
N 1400 -90 1400 0 {}
N 1340 -120 1360 -120 {}
N 1100 -270 1100 -200 {}
N 1100 -200 1400 -200 {}
N 1400 -200 1660 -200 {}
N 100 -840 100 -820 {}
N 100 -760 100 -750 {}
N 60 -790 40 -790 {}
N 760 -330 760 -500 {}
N 760 -270 760 0 {}
N 720 -300 700 -300 {}
N 1660 -200 1720 -200 {}
N 1720 -110 1720 -200 {}
N 1720 -50 1720 0 {}
N 1680 -80 1660 -80 {}
C {ipin.sym} -100 -900 0 0 {name=p1 lab=iref}
C {ipin.sym} -100 -880 0 0 {name=p2 lab=vbp}
C {opin.sym} 1660 -200 0 0 {name=p3 lab=vcmi}
C {opin.sym} 1660 -520 0 0 {name=p4 lab=cs}
C {ipin.sym} 740 -400 0 1 {name=p5 lab=cs_in}
C {iopin.sym} 0 -900 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -880 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -80 2 1 {name=R1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -160 2 1 {name=R2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -240 2 1 {name=R3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -320 2 1 {name=R4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -400 2 1 {name=R5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -480 2 1 {name=R6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -560 2 1 {name=R7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -640 2 1 {name=R8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -720 2 1 {name=R9
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -620 0 0 {name=M1
L=6
W=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1420 -440 0 1 {name=M2
L=0.5
W=248
nf=62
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
C {sky130_fd_pr/nfet3_01v8.sym} 670 -400 0 1 {name=M3
L=4
W=5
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
C {sky130_fd_pr/nfet3_01v8.sym} 430 -400 0 0 {name=M4
L=4
W=5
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
C {sky130_fd_pr/nfet3_01v8.sym} 530 -240 0 0 {name=M5
L=7
W=14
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 470 -600 0 1 {name=M6
L=1
W=8
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 630 -600 0 0 {name=M7
L=1
W=8
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -260 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -300 0 0 {name=M8
L=0.5
W=60
body=vss
nf=6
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
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -120 0 0 {name=M9
L=7
W=70
body=vss
nf=5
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
C {lab_pin.sym} -120 -840 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -120 0 0 {name=l3 sig_type=std_logic lab=r1}
C {lab_wire.sym} 100 -200 0 0 {name=l4 sig_type=std_logic lab=r2}
C {lab_wire.sym} 100 -280 0 0 {name=l5 sig_type=std_logic lab=r3}
C {lab_wire.sym} 100 -360 0 0 {name=l6 sig_type=std_logic lab=r4}
C {lab_wire.sym} 100 -440 0 0 {name=l7 sig_type=std_logic lab=r5}
C {lab_wire.sym} 100 -520 0 0 {name=l8 sig_type=std_logic lab=r6}
C {lab_wire.sym} 100 -680 0 0 {name=l9 sig_type=std_logic lab=r8}
C {lab_wire.sym} 450 -480 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_wire.sym} 200 -600 0 0 {name=l11 sig_type=std_logic lab=rref}
C {lab_wire.sym} 500 -320 0 0 {name=l12 sig_type=std_logic lab=ta}
C {lab_pin.sym} 490 -240 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_wire.sym} 760 -500 0 0 {name=l14 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1340 -620 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1340 -120 0 0 {name=l16 sig_type=std_logic lab=iref}
C {sky130_fd_pr/pfet3_01v8.sym} 80 -790 0 0 {name=M10
L=0.5
W=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 740 -300 0 0 {name=M11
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
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -80 0 0 {name=M12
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
C {lab_pin.sym} 40 -790 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 -300 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1660 -80 0 0 {name=l19 sig_type=std_logic lab=pd}
C {ipin.sym} 200 -900 0 0 {name=p8 lab=pd}
