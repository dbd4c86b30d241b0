* bias wake: pd falling to every bias line and vcmi within 2 mV of its final value

.include $ROOT/build/netlist/sampler.spice
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rirefp iref 0 100Meg
Vpd pds 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pds pd 1k
xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd 0 pd bias
xvcmi iref vbp vcmi cs cs vdd 0 pd vcmibuf

* OTA and CMFB gates on the bias lines, 2/3 of Cox·W·L in saturation (core.tcl's devices)
Cvbp vbp vdd 16.1p
Cvbpc vbpc vdd 1.1p
Cvbn vbn 0 4.4p
Cvbnc vbnc 0 2.7p
Cvbcm vbcm 0 0.2p

* vcmi in sampling, the heavier of its two loads: the sampler's top-plate switches held on
* through power-down too, so the buffer wakes into both Cs and the OTA inputs (Cp about 3 pF)
* with the plates at vss. Bottom plates at the input common mode through the source and
* switch, outputs at vcmref through the output short.
xsampler bp_p bp_n xp xn outp outn vcmi vdd 0 vdd 0 vdd 0 sampler
Cpp xp 0 3p
Cpn xn 0 3p
Vcm cm 0 0.9
Rbpp cm bp_p 1.15k
Rbpn cm bp_n 1.15k
Vcmo outp 0 0.8
Rshort outp outn 1

.control
set num_threads=1
save vbp vbpc vbn vbnc vbcm vcmi xp
tran 2n 9u 0 5n

* the last moment each line is 2 mV off its value 8 us after the wake
let worst = 0
let lines = 0
foreach line vbp vbpc vbn vbnc vbcm vcmi xp
  let final = v($line)[length(v($line)) - 1]
  let error = abs(v($line) - final)
  let last = 0
  meas tran last when error=2m cross=last
  let settle = (last - 1.0005u) * 1e6
  if last < 1u
    let settle = 1000
  end
  echo "settle_$line = $&settle"
  if settle > worst
    let worst = settle
  end
  let lines = lines + 1
end
echo "settle_us = $&worst"
echo "lines = $&lines"
.endc
.end
