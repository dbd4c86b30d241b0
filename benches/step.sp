* step: a 1.0 V differential step, settling in stretched holds, both directions
.param vcm = 0.9

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}

* eight regular periods (reset, the sequencer's preset and the first sample), then the holds
* of periods 8 and 11 stretched to 2.5 us for the final value
Vphi1 phi1s phi1t PULSE(0 {vdd} 0 1n 1n 449n 1u 8)
Vphi1t phi1t 0 PWL(8000n 0 8001n {vdd} 8450n {vdd} 8451n 0 11000n 0 11001n {vdd} 11450n {vdd} 11451n 0)
Vphi2 phi2s phi2t PULSE(0 {vdd} 475n 1n 1n 499n 1u 8)
Vphi2t phi2t 0 PWL(8475n 0 8476n {vdd} 10975n {vdd} 10976n 0 11475n 0 11476n {vdd} 13975n {vdd} 13976n 0)
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
* power-down off
Vpd pds 0 0

* -0.5 V, then +0.5 V, then -0.5 V differential
Vip vips 0 PWL(0 {vcm-0.25} 7980n {vcm-0.25} 7981n {vcm+0.25} 10980n {vcm+0.25} 10981n {vcm-0.25})
Vin vins 0 PWL(0 {vcm+0.25} 7980n {vcm+0.25} 7981n {vcm-0.25} 10980n {vcm-0.25} 10981n {vcm+0.25})

.control
set num_threads=1
save outp outn
tran 1n 14u 0 1n
let vod = v(outp) - v(outn)

set wr_vecnames
set wr_singlescale
wrdata step_wave.txt vod

* holds start with phi2; final values 20 ns before the stretched holds end
setplot new
let hold_start = vector(2)
let hold_final = vector(2)
let hold_start[0] = 8475n
let hold_final[0] = 10955n
let hold_start[1] = 11475n
let hold_final[1] = 13955n
wrdata step_marks.txt hold_start hold_final
setplot tran1

* held minus sampled input at the ADC instant of a normal hold
meas tran held_up find vod at=8955n
meas tran held_down find vod at=11955n
let err_up = (held_up - 0.5) * 1e3
let err_down = (held_down + 0.5) * 1e3
echo "held_err_mv = $&err_up"
echo "held_err_mv = $&err_down"
.endc
.end
