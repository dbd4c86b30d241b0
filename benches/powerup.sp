* powerup: output common mode from a supply ramp, clocks running, sampled once a period
.param vcm = 0.9

.include $ROOT/netlist/rawtrack.spice

Vdd vdd 0 PWL(0 0 5u {vdd})
.include $ROOT/benches/dut.inc

.include $ROOT/benches/clocks.inc
* reset released 2 us after the supply is up
Vrst rst_ns 0 PWL(0 0 7u 0 7.001u {vdd})
* power-down off
Vpd pds 0 0
Vip vips 0 {vcm}
Vin vins 0 {vcm}

.control
set num_threads=1
save outp outn valid
tran 2n 51u 0 5n

* output common mode at the ADC instant of periods 5 to 50; the supply is up at 5 us
let count = 46
let cm = vector(46)
let k = 0
while k < count
  let instant = 5.955u + k * 1u
  meas tran sample find v(outp) at=$&instant
  meas tran sample_n find v(outn) at=$&instant
  let cm[k] = (sample + sample_n) / 2
  let k = k + 1
end

let instant = 5.955u + vector(46) * 1u

* valid from the sequencer, from the supply
meas tran valid_rise when v(valid)=0.8 rise=1
let valid_us = (valid_rise - 5u) * 1e6
echo "valid_us = $&valid_us"

set wr_vecnames
set wr_singlescale
setplot new
let instant = tran1.instant
let cm = tran1.cm
let ready = instant * 0 + 5u
wrdata powerup_samples.txt instant cm ready
.endc
.end
