* OTA open-loop DC gain at the centre and both output edges
.param vcm = 0.9
.param betacm = 0.93
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd 0 bias
* the ADC's common-mode reference
vcmo vcmo 0 0.8

* hold-phase clocks
vp1 p1 0 0
vp1b p1_b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2_b 0 0
vinit init 0 0

* hold common mode, beta_cm from op.sp
exc xcm 0 value={v(vcmi) + betacm*(v(vcmo) - vcm)}
vid vid 0 0
einp inp 0 value={v(xcm) + v(vid)/2}
einn inn 0 value={v(xcm) - v(vid)/2}

* cmfb as the settled SC loop
ecm cm 0 value={v(vbcm) + (v(outp) + v(outn))/2 - v(vcmo)}

xcore inp inn outp outn cm cm vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd 0 core

.control
set num_threads=1
save outp outn
dc vid -0.6m 0.6m 2u
let vod = v(outp) - v(outn)
let gain = deriv(vod)
* edges: each output 0.25 V off vcmo
meas dc a_0 find gain when vod=0
meas dc a_hi find gain when vod=0.5
meas dc a_lo find gain when vod=-0.5
let g0 = db(a_0)
let ghi = db(a_hi)
let glo = db(a_lo)
echo "gain_centre_db = $&g0"
echo "gain_edge_db = $&ghi"
echo "gain_edge_db = $&glo"
.endc
.end
