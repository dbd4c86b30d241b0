** a MOS written with three terminals
.subckt pair a y vdd vss
XMN y a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
