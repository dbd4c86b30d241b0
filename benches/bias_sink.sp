* bias sink: a copy of the OTA's vbn-gated sink half under a copy of its cascode, at iref = 10 uA

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rirefp iref 0 100Meg
xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd 0 0 bias
xvcmi iref vbp vcmi cs cs vdd 0 0 vcmibuf

* MN1a and MK1 as in the core. The cascode carries the sink half's current alone, as MK1 carries
* the output branch's 30 uA, so fn sits where it does in the OTA with the outputs at vcmo.
XMN fn vbn 0 0 sky130_fd_pr__nfet_01v8 L=7 W=56 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK out vbnc fn 0 sky130_fd_pr__nfet_01v8 L=3 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vout out 0 0.8

.control
set num_threads=1
op
let sink_ua = -i(vout) * 1e6
let design_ua = 3 * 10
let ratio = sink_ua / design_ua
echo "sink_ua = $&sink_ua"
echo "ratio = $&ratio"
echo "fn_v = $&v(fn)"
echo "vbn_v = $&v(vbn)"
.endc
.end
