* OTA saturation margins, input capacitance and hold common mode
.param vcm = 0.9
* start value, set from the op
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

* hold common mode x_cm
exc xcm 0 value={v(vcmi) + betacm*(v(vcmo) - vcm)}
einp inp 0 value={v(xcm) + v(vid)/2}
einn inn 0 value={v(xcm) - v(vid)/2}

* servo sets vod to target
vtarget vt 0 0
evid vid 0 value={v(vt) - v(outp) + v(outn)}

* cmfb as the settled SC loop
ecm cm 0 value={v(vbcm) + (v(outp) + v(outn))/2 - v(vcmo)}

* The first direct Newton step can land on a false bias point with no current in
* the bias block, so the operating point goes straight to gmin stepping.
.options noopiter

xcore inp inn outp outn cm cm vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd 0 core

.control
set num_threads=1
set pdev = ( xmt xmp1a xmp1b xmp1c xmp1d xmp2a xmp2b xmp2c xmp2d xms1 xms2 xmc1 xmc2 )
set ndev = ( xmk1 xmk2 xmn1a xmn1b xmn2a xmn2b )

* hold point, twice to settle beta_cm
foreach pass 1 2
  op
  let cgate = 0
  let cgdside = 0
  foreach dev xmp1a xmp1b xmp1c xmp1d
    let cgate = cgate + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgg] + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgso] + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgdo]
    let cgdside = cgdside + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[cgd]
  end
  * 0.3 pF switches and wiring
  let cp = cgate + 0.3e-12
  let beta = 6e-12/(6e-12 + cp)
  * common mode: tail follows, gate-drain only
  let beta_cm = 6e-12/(6e-12 + 0.3e-12 + cgdside)
  alterparam betacm = $&beta_cm
  reset
end
let cp_pf = cp*1e12
echo "cp_pf = $&cp_pf"
echo "beta = $&beta"
echo "beta_cm = $&beta_cm"
set beta_hold = $&beta

* Offset budget at the hold point, input-referred through 1/beta. Each device adds
* gm*dVT to its side's current, so the terms are RSS sums over both sides, and
* parallel units average. dVT = A/sqrt(W L m), A from the kit's mismatch model.
op
let gm_p = 0
foreach dev xmp1a xmp1b xmp1c xmp1d
  let gm_p = gm_p + @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[gm]
end
let gm_n = @m.xcore.xota.xmn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xota.xmn1b.msky130_fd_pr__nfet_01v8[gm]
let gm_s = @m.xcore.xota.xms1.msky130_fd_pr__pfet_01v8[gm]
let ratio_n = gm_n/gm_p
let ratio_s = gm_s/gm_p
echo "gm_n_over_gm_p = $&ratio_n"
echo "gm_s_over_gm_p = $&ratio_s"

* VT terms: 5.856 mV um (pfet), 3.356 mV um (nfet)
* beta terms, not in the kit: I*dbeta with dbeta = 1 %um/sqrt(W L m)
let var_pair = 0
let var_source = 0
let var_sink = 0
let var_beta = 0
foreach dev xmp1a xmp1b xmp1c xmp1d xmp2a xmp2b xmp2c xmp2d
  let area = @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[l]*@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[m]*1e12
  let dvt = @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[gm]*5.856e-3/sqrt(area)
  let dbeta = abs(@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[id])*0.01/sqrt(area)
  let var_pair = var_pair + dvt^2
  let var_beta = var_beta + dbeta^2
end
foreach dev xms1 xms2
  let area = @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[l]*@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[m]*1e12
  let dvt = @m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[gm]*5.856e-3/sqrt(area)
  let dbeta = abs(@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[id])*0.01/sqrt(area)
  let var_source = var_source + dvt^2
  let var_beta = var_beta + dbeta^2
end
foreach dev xmn1a xmn1b xmn2a xmn2b
  let area = @m.xcore.xota.{$dev}.msky130_fd_pr__nfet_01v8[w]*@m.xcore.xota.{$dev}.msky130_fd_pr__nfet_01v8[l]*@m.xcore.xota.{$dev}.msky130_fd_pr__nfet_01v8[m]*1e12
  let dvt = @m.xcore.xota.{$dev}.msky130_fd_pr__nfet_01v8[gm]*3.356e-3/sqrt(area)
  let dbeta = abs(@m.xcore.xota.{$dev}.msky130_fd_pr__nfet_01v8[id])*0.01/sqrt(area)
  let var_sink = var_sink + dvt^2
  let var_beta = var_beta + dbeta^2
end
let scale = 1e3/(gm_p*$beta_hold)
let offset_pair = sqrt(var_pair)*scale
let offset_sinks = sqrt(var_sink)*scale
let offset_sources = sqrt(var_source)*scale
let offset_beta = sqrt(var_beta)*scale
let offset_vt = sqrt(var_pair + var_sink + var_source)*scale
let offset_total = sqrt(var_pair + var_sink + var_source + var_beta)*scale
echo "offset_pair_mv = $&offset_pair"
echo "offset_sinks_mv = $&offset_sinks"
echo "offset_sources_mv = $&offset_sources"
echo "offset_vt_rss_mv = $&offset_vt"
echo "the beta terms below are an estimate at Abeta = 1 %um; the kit models no beta mismatch"
echo "offset_beta_estimate_mv = $&offset_beta"
echo "offset_rss_estimate_mv = $&offset_total"

* vin_cm and output extremes
foreach vin 0.8 1.0
  alterparam vcm = $vin
  reset
  foreach target 0 0.5 -0.5
    alter vtarget dc = $target
    op
    let worst = 1e6
    set worstdev = none
    foreach dev $pdev
      let m = (abs(@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
      if m < worst
        let worst = m
        set worstdev = $dev
      end
    end
    foreach dev $ndev
      let m = (@m.xcore.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
      if m < worst
        let worst = m
        set worstdev = $dev
      end
    end
    let vod = v(outp) - v(outn)
    let vocm = (v(outp) + v(outn))/2
    echo "case vin_cm $vin vod $&vod vocm $&vocm: worst $worstdev"
    echo "sat_margin_mv = $&worst"
    if $target = 0
      let xcm = v(xcm)
      let tm = (abs(@m.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
      echo "x_cm_v = $&xcm"
      echo "tail_margin_mv = $&tm"
    end
  end
end
.endc
.end
