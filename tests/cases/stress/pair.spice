** one nfet and one pfet on an output y, each with a private node
.subckt pair a y vdd vss
XMN y a m vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='0.29' as='0.29'
+ pd='1.58' ps='1.58' mult=1 m=1
XMP y k vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='0.29' as='0.29' pd='1.58' ps='1.58' mult=1 m=1
XC1 k vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cw m vss 1f m=1
.ends
