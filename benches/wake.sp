* wake: pd falling to the settled output common mode, valid and the first held sample after it
.param vcm = 0.9
.param clocks = 1

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}

* The power-up sequence ends with valid at about 35 us. pd rises at 36.3 us, in sampling, and
* falls at 39 us. With clocks = 0 the clocks stop after the period that pd enters and restart
* 1 us before pd falls.
.param restart = {clocks > 0.5 ? 37u : 38u}
Vphi1 phi1s phi1r PULSE(0 {vdd} 0 1n 1n 449n 1u 37)
Vphi1r phi1r 0 PULSE(0 {vdd} {restart} 1n 1n 449n 1u)
Vphi2 phi2s phi2r PULSE(0 {vdd} 475n 1n 1n 499n 1u 37)
Vphi2r phi2r 0 PULSE(0 {vdd} {restart + 475n} 1n 1n 499n 1u)
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
Vpd pds 0 PWL(0 0 36.3u 0 36.301u {vdd} 39u {vdd} 39.001u 0)

* +0.5 V differential throughout
Vip vips 0 {vcm + 0.25}
Vin vins 0 {vcm - 0.25}

.control
set num_threads=1
save outp outn valid
tran 2n 65u 0 5n
let vod = v(outp) - v(outn)

* valid falls with pd and rises again after the wake
meas tran valid_fall when v(valid)=0.9 fall=1 td=36u
meas tran valid_rise when v(valid)=0.9 rise=1 td=39u
let valid_fall_ns = (valid_fall - 36.3005u) * 1e9
echo "valid_fall_ns = $&valid_fall_ns"

* output common mode and held output at the ADC instant of the 26 periods after pd falls
let count = 26
let cm = vector(26)
let held = vector(26)
let k = 0
while k < count
  let instant = 39.955u + k * 1u
  meas tran sample_p find v(outp) at=$&instant
  meas tran sample_n find v(outn) at=$&instant
  let cm[k] = (sample_p + sample_n) / 2
  let held[k] = sample_p - sample_n
  let k = k + 1
end

set wr_vecnames
set wr_singlescale
setplot new
let instant = 39.955u + vector(26) * 1u
let cm = tran1.cm
let held = tran1.held
let ready = instant * 0 + 39.0005u
let valid_rise = instant * 0 + tran1.valid_rise
wrdata wake_samples.txt instant cm held ready valid_rise
.endc
.end
