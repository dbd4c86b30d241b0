* vcmi output resistance: an AC current into vcmi, the buffer loaded as in track

.include $ROOT/build/netlist/sampler.spice
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rirefp iref 0 100Meg
xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd 0 0 bias
xvcmi iref vbp vcmi cs cs vdd 0 0 vcmibuf

* track load: top-plate switches on, Cs to the input common mode through the input switch and
* source, the OTA inputs (Cp about 3 pF) on the top plates, outputs shorted at vcmref
xsampler bp_p bp_n xp xn outp outn vcmi vdd 0 vdd 0 vdd 0 sampler
Cpp xp 0 3p
Cpn xn 0 3p
Vcm cm 0 0.9
Rbpp cm bp_p 1.15k
Rbpn cm bp_n 1.15k
Vcmo outp 0 0.8
Rshort outp outn 1

Itest 0 vcmi dc 0 ac 1

.control
set num_threads=1
op
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"

* At 1 MHz the load's 18 pF is about 9 kOhm, so that figure is the node's impedance with
* its load rather than the buffer's own.
ac lin 1 1k 1k
let rout_ohm = abs(v(vcmi))
echo "rout_ohm = $&rout_ohm"
ac lin 1 1meg 1meg
let rout_1mhz_ohm = abs(v(vcmi))
echo "rout_1mhz_ohm = $&rout_1mhz_ohm"
.endc
.end
