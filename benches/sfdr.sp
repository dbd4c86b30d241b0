* sfdr: 64 coherent held samples of a 1.0 Vpp differential sine at bin 29
.param vcm = 0.9
.param fin = {29 / 64 * 1meg}

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
.include $ROOT/benches/clocks.inc
Vdd vdd 0 {vdd}
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
* power-down off
Vpd pds 0 0
* the sine starts with the sequencer's first sample, 7 us after reset
Vip vips 0 SIN({vcm} 0.25 {fin} 6u)
Vin vins 0 SIN({vcm} -0.25 {fin} 6u)

.control
set num_threads=1
save outp outn vips vins
tran 2n 72u 0 5n

* held differential output at the ADC instant of periods 8 to 71
let count = 64
let held = vector(64)
let k = 0
while k < count
  let instant = 8.955u + k * 1u
  meas tran sample find v(outp) at=$&instant
  meas tran sample_n find v(outn) at=$&instant
  let held[k] = sample - sample_n
  let k = k + 1
end

set wr_vecnames
set wr_singlescale
let vid = v(vips) - v(vins)
let vod = v(outp) - v(outn)
wrdata sfdr_wave.txt vid vod
setplot new
let held = tran1.held
wrdata sfdr_held.txt held
.endc
.end
