v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate sampler: Cs, top-plate switches, output short} -300 -760 0 0 0.6 0.6 {}
T {6 pF: four 1.5 pF units} -20 -350 0 0 0.25 0.25 {layer=8}
T {1 um: small charge, low leakage} 900 -365 0 0 0.25 0.25 {layer=8}
T {2 um, nf=1 keeps halves equal} 980 -45 0 0 0.25 0.25 {layer=8}
T {lvt gate conducts at 1.62 V} 1300 -150 0 0 0.25 0.25 {layer=8}
T {hold load: 2 pF differential in two crossed 1 pF units,
lowers the hold-phase noise for settling margin} 1760 160 0 0 0.25 0.25 {layer=8}
N 0 -200 180 -200 {}
N 180 -200 360 -200 {}
N 360 -200 540 -200 {}
N 0 -260 180 -260 {}
N 180 -260 360 -260 {}
N 360 -260 540 -260 {}
N -300 -200 0 -200 {}
N 760 -320 780 -320 {}
N 820 -370 820 -350 {}
N 820 -290 820 -260 {}
N 540 -260 820 -260 {}
N 820 -260 900 -260 {}
N 900 -260 1000 -260 {}
N 0 200 180 200 {}
N 180 200 360 200 {}
N 360 200 540 200 {}
N 0 260 180 260 {}
N 180 260 360 260 {}
N 360 260 540 260 {}
N -300 200 0 200 {}
N 760 320 780 320 {}
N 820 350 820 370 {}
N 820 260 820 290 {}
N 540 260 820 260 {}
N 820 260 900 260 {}
N 900 260 1000 260 {}
N 900 -260 900 -30 {}
N 900 30 900 260 {}
N 840 0 860 0 {}
N 1400 -100 1400 -30 {}
N 1400 -100 1600 -100 {}
N 1600 -100 1740 -100 {}
N 1400 30 1400 100 {}
N 1400 100 1600 100 {}
N 1600 100 1740 100 {}
N 1600 -100 1600 -30 {}
N 1600 30 1600 100 {}
N 1340 0 1360 0 {}
N 1640 0 1660 0 {}
N 1740 -100 1820 -100 {}
N 1820 -100 1940 -100 {}
N 1940 -100 2040 -100 {}
N 1740 100 1820 100 {}
N 1820 100 1940 100 {}
N 1940 100 2040 100 {}
N 1820 -100 1820 -30 {}
N 1820 30 1820 100 {}
N 1940 -100 1940 -30 {}
N 1940 30 1940 100 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=bp_p}
C {iopin.sym} -300 200 0 1 {name=p2 lab=bp_n}
C {iopin.sym} 1000 -260 0 0 {name=p3 lab=xp}
C {iopin.sym} 1000 260 0 0 {name=p4 lab=xn}
C {iopin.sym} 2040 -100 0 0 {name=p5 lab=outp}
C {iopin.sym} 2040 100 0 0 {name=p6 lab=outn}
C {ipin.sym} -260 -680 0 0 {name=p7 lab=vcmi}
C {ipin.sym} -260 -660 0 0 {name=p8 lab=p1e}
C {ipin.sym} -260 -640 0 0 {name=p9 lab=p1e_b}
C {ipin.sym} -260 -620 0 0 {name=p10 lab=p1}
C {ipin.sym} -260 -600 0 0 {name=p11 lab=p1_b}
C {iopin.sym} -160 -680 0 0 {name=p12 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -230 0 0 {name=C1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -230 0 0 {name=C2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -230 0 0 {name=C3 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -230 0 0 {name=C4 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 230 2 1 {name=C5 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 230 2 1 {name=C6 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 230 2 1 {name=C7 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 230 2 1 {name=C8 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=C9 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 0 2 1 {name=C10 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -320 0 0 {name=M1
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 320 2 1 {name=M2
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
C {sky130_fd_pr/nfet3_01v8.sym} 880 0 0 0 {name=M3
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1380 0 0 0 {name=M4
L=0.35
W=4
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1620 0 2 0 {name=M5
L=0.35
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
C {lab_pin.sym} 760 -320 0 0 {name=l3 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 820 -370 0 1 {name=l4 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 760 320 0 0 {name=l7 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 820 370 0 1 {name=l8 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 840 0 0 0 {name=l9 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1340 0 0 0 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1660 0 0 1 {name=l11 sig_type=std_logic lab=p1_b}
