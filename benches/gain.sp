* OTA open-loop DC gain at the centre and both output edges
.param vcm = 0.9
.param betacm = 0.93
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd 0 0 bias
xvcmi iref vbp vcmi vcmi_cs vcmi_cs vdd 0 0 vcmibuf
* the ADC's common-mode reference
vcmo vcmo 0 0.8

* hold-phase clocks
vp1 p1 0 0
vp1b p1_b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2_b 0 0
vinit init 0 0

* hold common mode, beta_cm from op.sp
vincm vincm 0 {vcm}
exc xcm 0 value={v(vcmi) + betacm*(v(vcmo) - v(vincm))}
vid vid 0 0
einp inp 0 value={v(xcm) + v(vid)/2}
einn inn 0 value={v(xcm) - v(vid)/2}

* cmfb as the settled SC loop
ecm cm 0 value={v(vbcm) + (v(outp) + v(outn))/2 - v(vcmo)}

* The first direct Newton step can land on a false bias point with no current in
* the bias block, so the operating point goes straight to gmin stepping.
.options noopiter

xcore inp inn outp outn cm cm vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd 0 core

.control
set num_threads=1

foreach vin 0.8 1.0
  alterparam vcm = $vin
  reset

  * beta as in op.sp: pair Cgg and overlaps, 0.3 pF of switches and wiring
  op
  let cgate = 0
  foreach dev xmp1a xmp1b xmp1c xmp1d
    let cgate = cgate + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgg] + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgdo]
  end
  let beta = 6e-12/(6e-12 + cgate + 0.3e-12)
  set betaval = $&beta

  * a wider sweep drives the outputs to the rails, where the first point can fail
  dc vid -0.35m 0.35m 0.5u
  let vod = v(outp) - v(outn)
  let gain = deriv(vod)

  * edges: each output 0.25 V off vcmo
  meas dc a_0 find gain when vod=0
  meas dc a_hi find gain when vod=0.5
  meas dc a_lo find gain when vod=-0.5
  meas dc vid_0 when vod=0
  meas dc vid_hi when vod=0.5
  meas dc vid_lo when vod=-0.5
  let g0 = db(a_0)
  let ghi = db(a_hi)
  let glo = db(a_lo)
  echo "case vin_cm $vin beta $betaval"
  echo "gain_centre_db = $&g0"
  echo "gain_edge_db = $&ghi"
  echo "gain_edge_db = $&glo"

  * Held gain error from finite gain alone: the input that holds 0.5 V, over beta.
  * It is 0.5 V/(A beta) with A the large-signal gain vod/vid at the edge.
  let err_hi = (vid_hi - vid_0)/$betaval*1e3
  let err_lo = (vid_0 - vid_lo)/$betaval*1e3
  echo "gain_error_edge_mv = $&err_hi"
  echo "gain_error_edge_mv = $&err_lo"
  destroy all
end
.endc
.end
