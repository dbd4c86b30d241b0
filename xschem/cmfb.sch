v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -100 -640 0 0 0.6 0.6 {}
T {sense capacitors Cc, 0.3 pF each} 1210 -380 0 0 0.25 0.25 {layer=8}
T {power-up preset, overrides the OTA} -80 -320 0 0 0.25 0.25 {layer=8}
T {p1 shares Cr with Cc} 260 -315 0 0 0.25 0.25 {layer=8}
T {refresh capacitors Cr, equal to Cc:
what charge the switches leave each period
moves the output common mode by its ratio to Cr} 445 -105 0 0 0.25 0.25 {layer=8}
T {p2 recharges Cr to references} 50 -80 0 0 0.25 0.25 {layer=8}
T {half-size dummies keep Cr charge exact} 460 -355 0 0 0.25 0.25 {layer=8}
T {dummy takes both switches' cmfb charge} 1260 -150 0 0 0.25 0.25 {layer=8}
N 100 -400 100 -260 {}
N 100 -200 100 0 {}
N 40 -230 60 -230 {}
N 300 -260 300 -240 {}
N -100 -400 100 -400 {}
N 100 -400 270 -400 {}
N 270 -400 1100 -400 {}
N 270 -400 270 -200 {}
N 1040 -260 1040 -240 {}
N 1070 -200 1100 -200 {}
N 340 -140 360 -140 {}
N 400 -200 400 -170 {}
N 400 -110 400 0 {}
N 720 -140 740 -140 {}
N 780 -200 780 -170 {}
N 780 -110 780 -90 {}
N 440 -260 460 -260 {}
N 500 -230 500 -200 {}
N 500 -310 500 -290 {}
N 500 -310 600 -310 {}
N 600 -310 600 -200 {}
N 800 -260 820 -260 {}
N 860 -230 860 -200 {}
N 860 -310 860 -290 {}
N 860 -310 960 -310 {}
N 960 -310 960 -200 {}
N 330 -200 400 -200 {}
N 400 -200 500 -200 {}
N 500 -200 600 -200 {}
N 600 -200 650 -200 {}
N 710 -200 780 -200 {}
N 780 -200 860 -200 {}
N 860 -200 960 -200 {}
N 960 -200 1010 -200 {}
N 1100 -340 1100 -200 {}
N 1100 -200 1100 0 {}
N 100 260 100 400 {}
N 100 0 100 200 {}
N 40 230 60 230 {}
N 300 240 300 260 {}
N -100 400 100 400 {}
N 100 400 270 400 {}
N 270 400 1100 400 {}
N 270 200 270 400 {}
N 1040 240 1040 260 {}
N 1070 200 1100 200 {}
N 340 140 360 140 {}
N 400 170 400 200 {}
N 400 0 400 110 {}
N 720 140 740 140 {}
N 780 170 780 200 {}
N 780 90 780 110 {}
N 440 260 460 260 {}
N 500 200 500 230 {}
N 500 290 500 310 {}
N 500 310 600 310 {}
N 600 200 600 310 {}
N 800 260 820 260 {}
N 860 200 860 230 {}
N 860 290 860 310 {}
N 860 310 960 310 {}
N 960 200 960 310 {}
N 330 200 400 200 {}
N 400 200 500 200 {}
N 500 200 600 200 {}
N 600 200 650 200 {}
N 710 200 780 200 {}
N 780 200 860 200 {}
N 860 200 960 200 {}
N 960 200 1010 200 {}
N 1100 200 1100 340 {}
N 1100 0 1100 200 {}
N -100 0 100 0 {}
N 100 0 400 0 {}
N 1100 0 1200 0 {}
N 1200 0 1300 0 {}
N 1300 0 1390 0 {}
N 1390 0 1500 0 {}
N 1200 0 1200 30 {}
N 1200 90 1200 110 {}
N 1140 60 1160 60 {}
N 1300 -30 1300 0 {}
N 1300 -110 1300 -90 {}
N 1300 -110 1390 -110 {}
N 1390 -110 1390 0 {}
N 1240 -60 1260 -60 {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -100 400 0 0 {name=p2 lab=outn}
C {opin.sym} 1500 0 0 0 {name=p3 lab=cmfb}
C {ipin.sym} -100 0 0 0 {name=p4 lab=vcmo}
C {ipin.sym} -60 -560 0 0 {name=p5 lab=vbcm}
C {ipin.sym} -60 -540 0 0 {name=p6 lab=p1}
C {ipin.sym} -60 -520 0 0 {name=p7 lab=p1_b}
C {ipin.sym} -60 -500 0 0 {name=p8 lab=p2}
C {ipin.sym} -60 -480 0 0 {name=p9 lab=p2_b}
C {ipin.sym} -60 -460 0 0 {name=p10 lab=init}
C {iopin.sym} 40 -560 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 -540 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -370 2 1 {name=Cc1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 370 0 0 {name=Cc2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -200 1 0 {name=Cr1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 200 1 0 {name=Cr2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 -220 3 1 {name=S1
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 220 3 0 {name=S2
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1040 -220 1 0 {name=S3
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1040 220 1 1 {name=S4
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1280 -60 0 0 {name=D1
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 380 -140 2 1 {name=S5
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 380 140 0 0 {name=S6
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 760 -140 2 1 {name=S7
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 760 140 0 0 {name=S8
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 -260 0 0 {name=D2
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 260 2 1 {name=D3
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 840 -260 0 0 {name=D4
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 840 260 2 1 {name=D5
L=0.35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 80 -230 0 0 {name=I1
L=0.35
W=4
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 80 230 2 1 {name=I2
L=0.35
W=4
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1180 60 0 0 {name=I3
L=0.35
W=4
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 40 -230 0 0 {name=l1 sig_type=std_logic lab=init}
C {lab_pin.sym} 300 -260 0 1 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1040 -260 0 1 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 -140 0 0 {name=l4 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 -140 0 0 {name=l5 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 -90 0 1 {name=l6 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 440 -260 0 0 {name=l7 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 800 -260 0 0 {name=l8 sig_type=std_logic lab=p2_b}
C {lab_wire.sym} 440 -200 0 0 {name=l9 sig_type=std_logic lab=rap}
C {lab_wire.sym} 820 -200 0 0 {name=l10 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 40 230 0 0 {name=l11 sig_type=std_logic lab=init}
C {lab_pin.sym} 300 260 0 1 {name=l12 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1040 260 0 1 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 140 0 0 {name=l14 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 140 0 0 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 90 0 1 {name=l16 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 440 260 0 0 {name=l17 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 800 260 0 0 {name=l18 sig_type=std_logic lab=p2_b}
C {lab_wire.sym} 440 200 0 0 {name=l19 sig_type=std_logic lab=ran}
C {lab_wire.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1200 110 0 1 {name=l21 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1140 60 0 0 {name=l22 sig_type=std_logic lab=init}
C {lab_pin.sym} 1240 -60 0 0 {name=l23 sig_type=std_logic lab=p1_b}
