* idd: mean supply current over ten periods at 1 MS/s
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
save i(vdd)
tran 1n 18u 0 2n
meas tran idd avg i(vdd) from=8u to=18u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
