* on-resistance of bootsw, top-plate switches, output short and CMFB switches at their nodes
.param delta=10m

vdd vdd 0 {vdd}

* bootsw: input stepped 0.3 to 1.5 V by 50 mV while off, read late in each
* on phase
ven en 0 pulse(0 {vdd} 100n 1n 1n 499n 1000n)
venb en_b 0 pulse({vdd} 0 100n 1n 1n 499n 1000n)
bin in 0 v='0.3 + 0.05*floor(time/1u)'
eout outb 0 in 0 1
vmeas out outb {delta}
x1 in out en en_b vdd 0 bootsw

* sampler: switches closed, nodes forced delta apart; copy a for the
* top-plate switches and output short, copy b for the top-plate short
vp1e p1e 0 {vdd}
vp1eb p1e_b 0 0
vp1 p1 0 {vdd}
vp1b p1_b 0 0
vbp bp_p 0 0.9
vbn bp_n 0 0.9
vcmi vcmi 0 0.3
ex xref 0 vcmi 0 1
vxpa xpa xref {delta}
vxna xna xref {delta}
vxpb xpb xref {delta}
vxnb xnb xref {-delta}
eo ocm 0 vol='0.6 + v(vcmi)*0.4/0.6'
vop outp ocm {delta}
von outn ocm {-delta}
xsa bp_p bp_n xpa xna outp outn vcmi p1e p1e_b p1 p1_b vdd 0 sampler
xsb bp_p bp_n xpb xnb ob ob vcmi p1e p1e_b p1 p1_b vdd 0 sampler

* CMFB in the core: copy a in sampling with init asserted (S1 to S4, XI1 to XI3),
* copy b in hold (S5 to S8); outputs and vcmo at 0.8 V, cmfb and vbcm at the bias
* cell's own vbcm, so every switch sits at its node's voltage with no current in it
iref 0 iref 10u
xbias iref vbp vbpc vbn vbnc vbcm vcmi_bias vdd 0 0 bias
xvcmi iref vbp vcmi_bias vcmi_cs vcmi_cs vdd 0 0 vcmibuf
vo8 o8 0 0.8
ecm cmv 0 vbcm 0 1
xca vcmi_bias vcmi_bias o8 o8 cmv cmv vbp vbpc vbn vbnc o8 vbcm vdd 0 0 vdd vdd vdd 0 core
xcb vcmi_bias vcmi_bias o8 o8 cmv cmv vbp vbpc vbn vbnc o8 vbcm 0 vdd vdd 0 0 vdd 0 core

.control
set num_threads=1
let delta = 0.01
save v(vdd) v(in) v(x1.gate) i(vmeas) @m.x1.xm1.msky130_fd_pr__nfet_01v8[cgg] i(vxpa) i(vxna) i(vxpb) i(vop) v(vbcm)
tran 1n 25u 0 1n
linearize v(vdd) v(in) v(x1.gate) i(vmeas) @m.x1.xm1.msky130_fd_pr__nfet_01v8[cgg]

* bootsw: one point a step, current averaged over 530 to 580 ns (the switch
* opens at 600 ns)
let ron = vector(25)
let vgs = vector(25)
let k = 0
while k < 25
  let idx = (k*1u + 580n)/1n
  let iavg = mean(i(vmeas)[idx - 50, idx])
  let ron[k] = delta/abs(iavg)
  let vgs[k] = v(x1.gate)[idx] - v(in)[idx]
  let k = k + 1
end
print ron vgs

* the 500 Ohm limit applies over 0.45 to 1.25 V, the variation over 0.3 to 1.5 V
let mid = ron[3,19]
let ron_min = vecmin(mid)
let ron_max = vecmax(mid)
let ron_min_wide = vecmin(ron)
let ron_max_wide = vecmax(ron)
let ron_var_pct = 100*(ron_max_wide - ron_min_wide)/ron_min_wide
let vgs_min = vecmin(vgs)
echo "bootsw_ron_min_ohm = $&ron_min"
echo "bootsw_ron_max_ohm = $&ron_max"
echo "bootsw_ron_min_wide_ohm = $&ron_min_wide"
echo "bootsw_ron_max_wide_ohm = $&ron_max_wide"
echo "bootsw_ron_var_pct = $&ron_var_pct"
echo "bootsw_vgs_min = $&vgs_min"

* boost capacitor against the switch's own Cgg (on, mid input) and
* against the whole gate node, from the charge-sharing loss of VGS at the
* lowest input, where leakage is least
let cgg = @m.x1.xm1.msky130_fd_pr__nfet_01v8[cgg]
let cgg_on = cgg[(12*1u + 580n)/1n]
let cb = @c.x1.xc1.c1[capacitance]
let cb_cgg_ratio = cb/cgg_on
let vdd_now = v(vdd)[0]
let cb_gatenode_ratio = vgs[0]/(vdd_now - vgs[0])
let cgg_ff = cgg_on*1e15
let cb_ff = cb*1e15
echo "cb_ff = $&cb_ff"
echo "cgg_switch_ff = $&cgg_ff"
echo "cb_cgg_ratio = $&cb_cgg_ratio"
echo "cb_gatenode_ratio = $&cb_gatenode_ratio"

* top-plate switches over vcmi 0 to 0.6 V, output short over 0.6 to 1.0 V
dc vcmi 0 0.6 0.05
let r_tp_p = delta/abs(i(vxpa))
let r_tp_n = delta/abs(i(vxna))
let r_sh = 2*delta/(abs(i(vxpb)) - delta/r_tp_p)
let r_os = 2*delta/abs(i(vop))
let tp_min = vecmin(r_tp_p)
let tp_max = vecmax(r_tp_p)
let tp_n_max = vecmax(r_tp_n)
let sh_min = vecmin(r_sh)
let sh_max = vecmax(r_sh)
let os_min = vecmin(r_os)
let os_max = vecmax(r_os)
echo "top_ron_min_ohm = $&tp_min"
echo "top_ron_max_ohm = $&tp_max"
echo "top_ron_n_max_ohm = $&tp_n_max"
echo "short_ron_min_ohm = $&sh_min"
echo "short_ron_max_ohm = $&sh_max"
echo "outshort_ron_min_ohm = $&os_min"
echo "outshort_ron_max_ohm = $&os_max"

* output short at 0.8 V (vcmi 0.3 V in the sweep above)
let os_08 = r_os[6]
echo "outshort_ron_08_ohm = $&os_08"
set outshort = "$&os_08"

* CMFB switches from their conductance at zero drain-source voltage
op
let vbcm_v = v(vbcm)
echo "vbcm_v = $&vbcm_v"
let cm_ron = vector(11)
let cm_ron[0] = 1/@m.xca.xcmfb.xs1.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[1] = 1/@m.xca.xcmfb.xs2.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[2] = 1/@m.xca.xcmfb.xs3.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[3] = 1/@m.xca.xcmfb.xs4.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[4] = 1/@m.xcb.xcmfb.xs5.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[5] = 1/@m.xcb.xcmfb.xs6.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[6] = 1/@m.xcb.xcmfb.xs7.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[7] = 1/@m.xcb.xcmfb.xs8.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[8] = 1/@m.xca.xcmfb.xi1.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[9] = 1/@m.xca.xcmfb.xi2.msky130_fd_pr__nfet_01v8_lvt[gds]
let cm_ron[10] = 1/@m.xca.xcmfb.xi3.msky130_fd_pr__nfet_01v8_lvt[gds]
print cm_ron
let s_max = vecmax(cm_ron[0,7])
let i_max = vecmax(cm_ron[8,10])
echo "cmfb_ron_max_ohm = $&s_max"
echo "init_ron_max_ohm = $&i_max"

* worst of the output short and S1 to S8, which conduct at the output common mode
let cm_ron_max = s_max
if $outshort > s_max
  let cm_ron_max = $outshort
end
echo "cm_ron_max_ohm = $&cm_ron_max"
.endc
.end
