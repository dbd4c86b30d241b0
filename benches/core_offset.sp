* core offset: input-referred systematic offset of the core alone at the hold point
.param vcm = 0.9
.param betacm = 0.93

.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/vcmibuf.spice
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd 0 0 bias
xvcmi iref vbp vcmi vcmi_cs vcmi_cs vdd 0 0 vcmibuf
vcmo vcmo 0 0.8

* hold-phase switch states
vp1 p1 0 0
vp1b p1_b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2_b 0 0
vinit init 0 0

* hold common mode at the inputs, unity differential feedback
exc xcm 0 value={v(vcmi) + betacm*(v(vcmo) - vcm)}
einp inp 0 value={v(xcm) + v(vid)/2}
einn inn 0 value={v(xcm) - v(vid)/2}
evid vid 0 value={-(v(outp) - v(outn))}

* cmfb as the settled switched-capacitor loop. The CMFB's own output only floats
* on Cc in hold; a stiff tie there lets the operating point latch through the
* init preset switch, so it hangs on 1 GOhm.
ecm cm 0 value={v(vbcm) + (v(outp) + v(outn))/2 - v(vcmo)}
rcmfb cmfb cm 1G

xcore inp inn outp outn cmfb cm vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd 0 core
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
op
* the loop holds vod at -vid, so vid is the input that balances the outputs
let vos_uv = v(vid)*1e6
let vocm = (v(outp) + v(outn))/2
echo "vos_uv = $&vos_uv"
echo "output common mode $&vocm"
.endc
.end
