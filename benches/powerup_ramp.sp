* powerup_ramp: valid against the settled output common mode after a 100 us supply ramp
.param vcm = 0.8
.param por = 1

.include $ROOT/netlist/rawtrack.spice

Vdd vdd 0 PWL(0 0 100u {vdd})
.include $ROOT/benches/dut.inc

* The clocks run at their full level from the start, ahead of the supply, as in the powerup bench.
.include $ROOT/benches/clocks.inc

* With por = 1 a power-on reset holds rst_n low until the end of the ramp. With por = 0 rst_n
* rises with the supply, and the logic sees the release halfway up the ramp.
.param hold = {por > 0.5 ? 100u : 1n}
Vrst rst_ns 0 PWL(0 0 {hold} 0 100.001u {vdd})
* power-down off
Vpd pds 0 0
Vip vips 0 {vcm}
Vin vins 0 {vcm}

.control
set num_threads=1
save outp outn valid
tran 2n 140u 0 5n

* output common mode at the ADC instant of the 39 periods after the ramp
let count = 39
let cm = vector(39)
let k = 0
while k < count
  let instant = 100.955u + k * 1u
  meas tran sample_p find v(outp) at=$&instant
  meas tran sample_n find v(outn) at=$&instant
  let cm[k] = (sample_p + sample_n) / 2
  let k = k + 1
end

* valid
meas tran valid_rise when v(valid)=0.9 rise=1

set wr_vecnames
set wr_singlescale
setplot new
let instant = 100.955u + vector(39) * 1u
let cm = tran1.cm
let ready = instant * 0 + 100u
let valid_rise = instant * 0 + tran1.valid_rise
wrdata powerup_ramp_samples.txt instant cm ready valid_rise
.endc
.end
