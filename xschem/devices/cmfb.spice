* switched-capacitor common-mode feedback
.subckt cmfb outp outn cmfb vcmo vbcm p1 p1_b p2 p2_b init vdd vss
*.PININFO outp:I outn:I cmfb:O vcmo:I vbcm:I p1:I p1_b:I p2:I p2_b:I init:I vdd:B vss:B

* sense capacitors Cc, 0.3 pF each
XCc1 cmfb outp sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCc2 cmfb outn sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* refresh capacitors Cr, equal to Cc: what charge the switches leave each
* period moves the output common mode by its ratio to Cr
XCr1 rbp rap sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCr2 rbn ran sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* p1 shares Cr with Cc
XS1 outp p1 rap vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 outn p1 ran vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 cmfb p1 rbp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 cmfb p1 rbn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy takes both switches' cmfb charge
XD1 cmfb p1_b cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p2 recharges Cr to references
XS5 vcmo p2 rap vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 vcmo p2 ran vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7 vbcm p2 rbp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8 vbcm p2 rbn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-size dummies keep Cr charge exact
XD2 rap p2_b rap vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3 ran p2_b ran vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4 rbp p2_b rbp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD5 rbn p2_b rbn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-up preset, overrides the OTA
XI1 outp init vcmo vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XI2 outn init vcmo vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XI3 cmfb init vbcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends
