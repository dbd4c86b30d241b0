* zero: held differential output at zero input, mean of three holds
.param vcm = 0.9

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}

.include $ROOT/benches/clocks.inc
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
* power-down off
Vpd pds 0 0
Vip vips 0 {vcm}
Vin vins 0 {vcm}

.control
set num_threads=1
save outp outn vips
tran 1n 10u
let vod = v(outp) - v(outn)

* ADC instant: 20 ns before phi2 falls
meas tran hold1 find vod at=7.955u
meas tran hold2 find vod at=8.955u
meas tran hold3 find vod at=9.955u
let mean = (hold1 + hold2 + hold3) / 3
let err_uv = mean * 1e6
let vos_mv = mean * 1e3
echo "err_uv = $&err_uv"
echo "vos_mv = $&vos_mv"

* output common mode at the last ADC instant
meas tran cm_p find v(outp) at=9.955u
meas tran cm_n find v(outn) at=9.955u
let cm_v = (cm_p + cm_n) / 2
echo "cm_v = $&cm_v"
let vin_cm = v(vips)[0]
echo "input common mode $&vin_cm"
.endc
.end
