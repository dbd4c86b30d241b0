* step: a 1.0 V differential step, settling in stretched holds, both directions
.param vcm = 0.9

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}

* holds of periods 2 and 3 stretched to 2.5 us for the final value
Vphi1 phi1s 0 PWL(0 0 1n {vdd} 450n {vdd} 451n 0 1000n 0 1001n {vdd} 1450n {vdd} 1451n 0
+ 2000n 0 2001n {vdd} 2450n {vdd} 2451n 0 5000n 0 5001n {vdd} 5450n {vdd} 5451n 0)
Vphi2 phi2s 0 PWL(0 0 475n 0 476n {vdd} 975n {vdd} 976n 0 1475n 0 1476n {vdd} 1975n {vdd} 1976n 0
+ 2475n 0 2476n {vdd} 4975n {vdd} 4976n 0 5475n 0 5476n {vdd} 7975n {vdd} 7976n 0)
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})

* -0.5 V, then +0.5 V, then -0.5 V differential
Vip vips 0 PWL(0 {vcm-0.25} 1980n {vcm-0.25} 1981n {vcm+0.25} 4980n {vcm+0.25} 4981n {vcm-0.25})
Vin vins 0 PWL(0 {vcm+0.25} 1980n {vcm+0.25} 1981n {vcm-0.25} 4980n {vcm-0.25} 4981n {vcm+0.25})

.control
set num_threads=1
save outp outn
tran 1n 8u 0 1n
let vod = v(outp) - v(outn)

set wr_vecnames
set wr_singlescale
wrdata step_wave.txt vod

* holds start with phi2; final values 20 ns before the stretched holds end
setplot new
let hold_start = vector(2)
let hold_final = vector(2)
let hold_start[0] = 2475n
let hold_final[0] = 4955n
let hold_start[1] = 5475n
let hold_final[1] = 7955n
wrdata step_marks.txt hold_start hold_final
setplot tran1

* held minus sampled input at the ADC instant of a normal hold
meas tran held_up find vod at=2955n
meas tran held_down find vod at=5955n
let err_up = (held_up - 0.5) * 1e3
let err_down = (held_down + 0.5) * 1e3
echo "held_err_mv = $&err_up"
echo "held_err_mv = $&err_down"
.endc
.end
