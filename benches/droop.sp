* droop: a held +0.5 V differential sample over 1 us of a stretched hold
.param vcm = 0.9

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}

* the hold of period 3 lasts 2.5 us, after the common mode has settled from reset
Vphi1 phi1s 0 PWL(0 0 1n {vdd} 450n {vdd} 451n 0 1000n 0 1001n {vdd} 1450n {vdd} 1451n 0
+ 2000n 0 2001n {vdd} 2450n {vdd} 2451n 0 3000n 0 3001n {vdd} 3450n {vdd} 3451n 0)
Vphi2 phi2s 0 PWL(0 0 475n 0 476n {vdd} 975n {vdd} 976n 0 1475n 0 1476n {vdd} 1975n {vdd} 1976n 0
+ 2475n 0 2476n {vdd} 2975n {vdd} 2976n 0 3475n 0 3476n {vdd} 5975n {vdd} 5976n 0)
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
Vip vips 0 {vcm+0.25}
Vin vins 0 {vcm-0.25}

.control
set num_threads=1
save outp outn
tran 1n 6u 0 2n

* from the end of a normal hold to 1 us later
meas tran p1 find v(outp) at=3975n
meas tran n1 find v(outn) at=3975n
meas tran p2 find v(outp) at=4975n
meas tran n2 find v(outn) at=4975n
let droop_mv = abs((p2 - n2) - (p1 - n1)) * 1e3
let droop_p_mv = (p2 - p1) * 1e3
let droop_n_mv = (n2 - n1) * 1e3
let droop_cm_mv = ((p2 + n2) - (p1 + n1)) / 2 * 1e3
echo "droop_mv = $&droop_mv"
echo "droop_p_mv = $&droop_p_mv"
echo "droop_n_mv = $&droop_n_mv"
echo "droop_cm_mv = $&droop_cm_mv"
.endc
.end
