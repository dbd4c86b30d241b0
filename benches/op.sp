* OTA saturation margins, input capacitance and hold common mode
.param vcm = 0.9
* start value, set from the op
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
