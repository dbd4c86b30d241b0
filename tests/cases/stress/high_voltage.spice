** a 5 V device, which has no 1.8 V bound
.subckt pair a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
