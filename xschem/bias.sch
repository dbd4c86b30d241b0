v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascode bias and CMFB reference} -500 -1100 0 0 0.6 0.6 {}
T {cascode replica at 10 uA} 310 -310 0 0 0.25 0.25 {layer=8}
T {sink replica, 10 uA} 310 -150 0 0 0.25 0.25 {layer=8}
T {iref path while vdd is low: the cascode is off until vbnc
is up, the source then charges iref (1 kV in the bench).
Off at bias: VGS 0.35 to 0.55 V, 1/64 of M1's W/L} -400 -600 0 0 0.25 0.25 {layer=8}
T {30 kOhm keeps the sinks' kicks off iref;
no capacitor, so vbn settles in about 0.2 us
behind the sinks' 5 pF of gate} 540 -150 0 0 0.25 0.25 {layer=8}
T {source replica, three source fingers, 7.5 uA} 1130 -730 0 0 0.25 0.25 {layer=8}
T {cascode replica, well on source} 1130 -610 0 0 0.25 0.25 {layer=8}
T {vbp branch sink, one sink finger} 1100 -150 0 0 0.25 0.25 {layer=8}
T {triode, source VSD vdsat+0.08} 1730 -730 0 0 0.25 0.25 {layer=8}
T {cascode replica diode, well on source} 1730 -610 0 0 0.25 0.25 {layer=8}
T {vbpc branch sink, one sink finger} 1700 -150 0 0 0.25 0.25 {layer=8}
T {vbnc branch source, cascoded, 7.5 uA} 2330 -730 0 0 0.25 0.25 {layer=8}
T {cascode replica diode, 7.5 uA} 2330 -310 0 0 0.25 0.25 {layer=8}
T {triode, sink VDS vdsat+0.1: sink ro for gain,
the nmos cascode keeps 50 mV at outn 0.55 V} 2330 -160 0 0 0.25 0.25 {layer=8}
T {vbcm replica: a quarter of one OTA half in sampling, so vbcm is the cmfb level that
balances the OTA with its outputs at vcmo, and the init preset lands where the CMFB settles} 2800 -1000 0 0 0.25 0.25 {layer=8}
T {two tail fingers and one pair unit
at the OTA's tail headroom} 2560 -620 0 0 0.25 0.25 {layer=8}
T {three source fingers and cascode,
well on source} 3480 -730 0 0 0.25 0.25 {layer=8}
T {nmos cascode, vbcm on its drain} 3440 -390 0 0 0.25 0.25 {layer=8}
T {sink halves, the steered one
diode-connected through the cascode} 3440 -160 0 0 0.25 0.25 {layer=8}
T {Power-down switches. Each bias line is held at the rail that turns its devices off,
so the OTA, CMFB and vbcm replica need no switch of their own} 4300 -1000 0 0 0.25 0.25 {layer=8}
T {en, minimum size} 4300 -660 0 0 0.25 0.25 {layer=8}
T {vbp and vbpc to vdd. L 0.5 keeps the
leakage in normal operation to nA
against the 7.5 uA diodes} 4560 -450 0 0 0.25 0.25 {layer=8}
T {iref to vss, the 10 uA reference at about 20 mV, which turns off every mirror
on iref and vbn. vbnc and vbcm lose their sources with vbp at vdd and are held at vss} 4980 40 0 0 0.25 0.25 {layer=8}
N -400 -800 4100 -800 {}
N -400 0 4100 0 {}
N 140 -300 160 -300 {}
N 200 -270 200 -230 {}
N 200 -230 200 -170 {}
N 200 -110 200 0 {}
N 240 -140 280 -140 {}
N 280 -400 280 -140 {}
N -60 -350 -60 -300 {}
N -100 -350 -60 -350 {}
N -100 -350 -100 -330 {}
N -100 -400 -100 -350 {}
N -100 -270 -100 -230 {}
N -100 -230 200 -230 {}
N -400 -400 -100 -400 {}
N -100 -400 200 -400 {}
N 200 -400 280 -400 {}
N 280 -400 600 -400 {}
N 200 -400 200 -330 {}
N 600 -400 600 -330 {}
N 560 -300 580 -300 {}
N 600 -270 600 -220 {}
N 600 -220 660 -220 {}
N 1000 -800 1000 -750 {}
N 1000 -690 1000 -630 {}
N 1000 -630 1000 -600 {}
N 940 -600 960 -600 {}
N 1000 -570 1000 -480 {}
N 1000 -480 1000 -170 {}
N 1040 -720 1100 -720 {}
N 1100 -720 1100 -480 {}
N 1000 -480 1100 -480 {}
N 1000 -110 1000 0 {}
N 940 -140 960 -140 {}
N 1100 -480 1100 -420 {}
N 1100 -420 1140 -420 {}
N 1600 -800 1600 -750 {}
N 1600 -690 1600 -630 {}
N 1600 -630 1600 -600 {}
N 1600 -570 1600 -480 {}
N 1600 -480 1600 -170 {}
N 1640 -720 1680 -720 {}
N 1680 -720 1680 -600 {}
N 1680 -600 1680 -480 {}
N 1600 -480 1680 -480 {}
N 1640 -600 1680 -600 {}
N 1600 -110 1600 0 {}
N 1540 -140 1560 -140 {}
N 1680 -480 1680 -420 {}
N 1680 -420 1720 -420 {}
N 2200 -800 2200 -750 {}
N 2200 -690 2200 -630 {}
N 2200 -630 2200 -600 {}
N 2140 -720 2160 -720 {}
N 2140 -600 2160 -600 {}
N 2200 -570 2200 -420 {}
N 2200 -420 2200 -330 {}
N 2200 -270 2200 -170 {}
N 2200 -110 2200 0 {}
N 2240 -140 2280 -140 {}
N 2280 -300 2280 -140 {}
N 2280 -420 2280 -300 {}
N 2200 -420 2280 -420 {}
N 2240 -300 2280 -300 {}
N 2280 -480 2280 -420 {}
N 2280 -480 2320 -480 {}
N 2900 -800 2900 -750 {}
N 2840 -720 2860 -720 {}
N 2900 -690 2900 -630 {}
N 2900 -630 2900 -600 {}
N 2840 -600 2860 -600 {}
N 3200 -800 3200 -750 {}
N 3240 -720 3260 -720 {}
N 3200 -690 3200 -630 {}
N 3200 -630 3200 -600 {}
N 3240 -600 3260 -600 {}
N 3140 -380 3160 -380 {}
N 3200 -570 3200 -500 {}
N 3200 -500 3200 -410 {}
N 2900 -570 2900 -280 {}
N 2900 -280 2900 -170 {}
N 3200 -350 3200 -280 {}
N 3200 -280 3200 -170 {}
N 2900 -280 3050 -280 {}
N 3050 -280 3200 -280 {}
N 2840 -140 2860 -140 {}
N 2900 -110 2900 0 {}
N 3200 -110 3200 0 {}
N 3240 -140 3360 -140 {}
N 3360 -500 3360 -140 {}
N 3200 -500 3360 -500 {}
N 3360 -540 3360 -500 {}
N 3360 -540 3400 -540 {}
N 4100 -800 5700 -800 {}
N 4100 0 5700 0 {}
N 4400 -590 4400 -800 {}
N 4400 -210 4400 0 {}
N 4400 -530 4400 -400 {}
N 4400 -400 4400 -270 {}
N 4360 -560 4340 -560 {}
N 4340 -560 4340 -400 {}
N 4340 -400 4340 -240 {}
N 4340 -240 4360 -240 {}
N 4300 -400 4340 -400 {}
N 4400 -400 4460 -400 {}
N 4640 -590 4640 -800 {}
N 4640 -530 4640 -480 {}
N 4600 -560 4580 -560 {}
N 4880 -590 4880 -800 {}
N 4880 -530 4880 -480 {}
N 4840 -560 4820 -560 {}
N 5120 -210 5120 0 {}
N 5120 -270 5120 -320 {}
N 5080 -240 5060 -240 {}
N 5360 -210 5360 0 {}
N 5360 -270 5360 -320 {}
N 5320 -240 5300 -240 {}
N 5600 -210 5600 0 {}
N 5600 -270 5600 -320 {}
N 5560 -240 5540 -240 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} 1140 -420 0 0 {name=p2 lab=vbp}
C {opin.sym} 1720 -420 0 0 {name=p3 lab=vbpc}
C {opin.sym} 660 -220 0 0 {name=p4 lab=vbn}
C {opin.sym} 2320 -480 0 0 {name=p5 lab=vbnc}
C {opin.sym} 3400 -540 0 0 {name=p6 lab=vbcm}
C {iopin.sym} -400 -1000 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 220 -140 0 1 {name=M1
L=7
W=18.67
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
C {sky130_fd_pr/nfet3_01v8.sym} 180 -300 0 0 {name=M2
L=3
W=26.67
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
C {sky130_fd_pr/nfet3_01v8.sym} -80 -300 0 1 {name=M40
L=2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=R1
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -140 0 0 {name=M3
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
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -720 0 1 {name=M4
L=6
W=30
body=vdd
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 980 -600 0 0 {name=M5
L=1
W=25
nf=5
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
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -140 0 0 {name=M6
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
C {sky130_fd_pr/pfet3_01v8.sym} 1620 -720 0 1 {name=M7
L=6
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 1620 -600 0 1 {name=M8
L=1
W=25
nf=5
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
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -720 0 0 {name=M9
L=6
W=30
body=vdd
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 2180 -600 0 0 {name=M10
L=1
W=25
nf=5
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
C {sky130_fd_pr/nfet3_01v8.sym} 2220 -300 0 1 {name=M11
L=3
W=20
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
C {sky130_fd_pr/nfet3_01v8.sym} 2220 -140 0 1 {name=M12
L=7
W=3.2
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
C {sky130_fd_pr/pfet3_01v8.sym} 2880 -720 0 0 {name=M13
L=6
W=30
body=vdd
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2880 -600 0 0 {name=M14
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
C {sky130_fd_pr/pfet3_01v8.sym} 3220 -720 0 1 {name=M15
L=6
W=30
body=vdd
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 3220 -600 0 1 {name=M16
L=1
W=25
nf=5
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
C {sky130_fd_pr/nfet3_01v8.sym} 3180 -380 0 0 {name=M17
L=3
W=20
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
C {sky130_fd_pr/nfet3_01v8.sym} 2880 -140 0 0 {name=M18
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
C {sky130_fd_pr/nfet3_01v8.sym} 3220 -140 0 1 {name=M19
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
C {lab_pin.sym} -400 -800 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -300 0 0 {name=l3 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 40 -230 0 0 {name=l4 sig_type=std_logic lab=yn}
C {lab_pin.sym} 560 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 -660 0 0 {name=l6 sig_type=std_logic lab=pu}
C {lab_pin.sym} 940 -600 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 940 -140 0 0 {name=l8 sig_type=std_logic lab=iref}
C {lab_wire.sym} 1600 -660 0 0 {name=l9 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1540 -140 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_wire.sym} 2200 -660 0 0 {name=l11 sig_type=std_logic lab=nu}
C {lab_pin.sym} 2140 -720 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2140 -600 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 2200 -220 0 0 {name=l14 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2840 -720 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2900 -660 0 0 {name=l16 sig_type=std_logic lab=ct}
C {ipin.sym} 2840 -600 0 0 {name=p7 lab=vcmi}
C {lab_pin.sym} 3260 -720 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 3200 -660 0 0 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 3260 -600 0 1 {name=l20 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3140 -380 0 0 {name=l21 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 3050 -280 0 0 {name=l22 sig_type=std_logic lab=rf}
C {lab_pin.sym} 2840 -140 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet3_01v8.sym} 4380 -560 0 0 {name=M20
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet3_01v8.sym} 4380 -240 0 0 {name=M21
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
C {sky130_fd_pr/pfet3_01v8.sym} 4620 -560 0 0 {name=M22
L=0.5
W=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 4860 -560 0 0 {name=M23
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
C {sky130_fd_pr/nfet3_01v8.sym} 5100 -240 0 0 {name=M24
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
C {sky130_fd_pr/nfet3_01v8.sym} 5340 -240 0 0 {name=M25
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
C {sky130_fd_pr/nfet3_01v8.sym} 5580 -240 0 0 {name=M26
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
C {lab_pin.sym} 4300 -400 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4460 -400 0 1 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 4640 -480 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4580 -560 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 4880 -480 0 1 {name=l31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4820 -560 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 5120 -320 0 1 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5060 -240 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5360 -320 0 1 {name=l35 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 5300 -240 0 0 {name=l36 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5600 -320 0 1 {name=l37 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 5540 -240 0 0 {name=l38 sig_type=std_logic lab=pd}
C {ipin.sym} -400 -960 0 0 {name=p10 lab=pd}
