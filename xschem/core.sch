v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA with its common-mode feedback} -340 -420 0 0 0.6 0.6 {}
T {cmfb and cmfb_in are joined in the assembly, so a bench can open the loop} -300 290 0 0 0.25 0.25 {layer=8}
N -300 -40 -120 -40 {}
N -300 40 -120 40 {}
N 120 -40 220 -40 {}
N 220 -40 360 -40 {}
N 220 -200 220 -40 {}
N 120 40 220 40 {}
N 220 40 360 40 {}
N 220 40 220 200 {}
N 640 0 760 0 {}
N 40 120 40 260 {}
N -300 260 40 260 {}
N -40 -190 -40 -120 {}
N -300 -190 -40 -190 {}
N 0 -220 0 -120 {}
N -300 -220 0 -220 {}
N 40 -250 40 -120 {}
N -300 -250 40 -250 {}
N 80 -280 80 -120 {}
N -300 -280 80 -280 {}
N 520 -200 520 -120 {}
N 520 -200 800 -200 {}
N 480 -240 480 -120 {}
N 480 -240 800 -240 {}
N 600 120 600 160 {}
N 600 160 800 160 {}
N 560 120 560 200 {}
N 560 200 800 200 {}
N 520 120 520 240 {}
N 520 240 800 240 {}
N 480 120 480 280 {}
N 480 280 800 280 {}
N 440 120 440 320 {}
N 440 320 800 320 {}
N -80 -140 -80 -120 {}
N -80 120 -80 140 {}
N 400 -140 400 -120 {}
N 400 120 400 140 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} 220 200 0 0 {name=p3 lab=outp}
C {opin.sym} 220 -200 0 0 {name=p4 lab=outn}
C {opin.sym} 760 0 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -300 260 0 0 {name=p6 lab=cmfb_in}
C {ipin.sym} -300 -190 0 0 {name=p7 lab=vbp}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -300 -250 0 0 {name=p9 lab=vbn}
C {ipin.sym} -300 -280 0 0 {name=p10 lab=vbnc}
C {ipin.sym} 800 -240 0 1 {name=p11 lab=vcmo}
C {ipin.sym} 800 -200 0 1 {name=p12 lab=vbcm}
C {ipin.sym} 800 320 0 1 {name=p13 lab=p1}
C {ipin.sym} 800 280 0 1 {name=p14 lab=p1_b}
C {ipin.sym} 800 240 0 1 {name=p15 lab=p2}
C {ipin.sym} 800 200 0 1 {name=p16 lab=p2_b}
C {ipin.sym} 800 160 0 1 {name=p17 lab=init}
C {iopin.sym} -260 -360 0 0 {name=p18 lab=vdd}
C {iopin.sym} -260 -340 0 0 {name=p19 lab=vss}
C {ota.sym} 0 0 0 0 {name=Xota}
C {cmfb.sym} 500 0 0 0 {name=Xcmfb}
C {lab_pin.sym} -80 -140 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 140 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -140 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 140 0 1 {name=l4 sig_type=std_logic lab=vss}
