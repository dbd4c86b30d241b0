* droop: a held +0.5 V differential sample over 1 us of a stretched hold
.param vcm = 0.9

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}

* the hold of period 9 lasts 2.5 us, two periods after the sequencer starts sampling
Vphi1 phi1s phi1t PULSE(0 {vdd} 0 1n 1n 449n 1u 9)
Vphi1t phi1t 0 PWL(9000n 0 9001n {vdd} 9450n {vdd} 9451n 0)
Vphi2 phi2s phi2t PULSE(0 {vdd} 475n 1n 1n 499n 1u 9)
Vphi2t phi2t 0 PWL(9475n 0 9476n {vdd} 11975n {vdd} 11976n 0)
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
* power-down off
Vpd pds 0 0
Vip vips 0 {vcm+0.25}
Vin vins 0 {vcm-0.25}

.control
set num_threads=1
save outp outn
tran 1n 12u 0 2n

* from the end of a normal hold to 1 us later
meas tran p1 find v(outp) at=9975n
meas tran n1 find v(outn) at=9975n
meas tran p2 find v(outp) at=10975n
meas tran n2 find v(outn) at=10975n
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
