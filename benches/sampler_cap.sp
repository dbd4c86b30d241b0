* sampler cap balance: total capacitance of each Cs plate net of the extracted sampler in hold
.param vmid = {vdd/2}

* one copy of the sampler for each net, driven alone while every other pin is held
.subckt held_sampler bp_p bp_n xp xn
xdut bp_p bp_n xp xn outp outn vcmi p1e p1e_b p1 p1_b vdd 0 sampler
vsup vdd 0 {vdd}
vout outp 0 {vmid}
voutn outn 0 {vmid}
vcmi vcmi 0 {vmid}
vp1e p1e 0 0
vp1eb p1e_b 0 {vdd}
vp1 p1 0 0
vp1b p1_b 0 {vdd}
.ends

xa bpp_a bpn_a xp_a xn_a held_sampler
vbpp_a bpp_a 0 dc {vmid} ac 1
vbpn_a bpn_a 0 {vmid}
vxp_a xp_a 0 {vmid}
vxn_a xn_a 0 {vmid}

xb bpp_b bpn_b xp_b xn_b held_sampler
vbpp_b bpp_b 0 {vmid}
vbpn_b bpn_b 0 dc {vmid} ac 1
vxp_b xp_b 0 {vmid}
vxn_b xn_b 0 {vmid}

xc bpp_c bpn_c xp_c xn_c held_sampler
vbpp_c bpp_c 0 {vmid}
vbpn_c bpn_c 0 {vmid}
vxp_c xp_c 0 dc {vmid} ac 1
vxn_c xn_c 0 {vmid}

xd bpp_d bpn_d xp_d xn_d held_sampler
vbpp_d bpp_d 0 {vmid}
vbpn_d bpn_d 0 {vmid}
vxp_d xp_d 0 {vmid}
vxn_d xn_d 0 dc {vmid} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
* a source's current flows in at its + pin, so a load of C draws -j w C
let w = 2*pi*1e6
let c_bpp_ff = -imag(i(vbpp_a))/w*1e15
let c_bpn_ff = -imag(i(vbpn_b))/w*1e15
let c_xp_ff = -imag(i(vxp_c))/w*1e15
let c_xn_ff = -imag(i(vxn_d))/w*1e15
let top_ff = abs(c_xp_ff - c_xn_ff)
let bottom_ff = abs(c_bpp_ff - c_bpn_ff)
let mismatch_ff = top_ff
if bottom_ff > top_ff
  let mismatch_ff = bottom_ff
end
echo "c_xp_ff = $&c_xp_ff"
echo "c_xn_ff = $&c_xn_ff"
echo "c_bpp_ff = $&c_bpp_ff"
echo "c_bpn_ff = $&c_bpn_ff"
echo "top_ff = $&top_ff"
echo "bottom_ff = $&bottom_ff"
echo "mismatch_ff = $&mismatch_ff"
.endc
.end
