* pd: supply current and outputs in power-down, entered from run with the clocks running or stopped
.param vcm = 0.9
.param clocks = 1

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}

* eleven periods, then phi1 and phi2 stay low unless the clocks keep running
.param pulses = {clocks > 0.5 ? 1000 : 11}
Vphi1 phi1s 0 PULSE(0 {vdd} 0 1n 1n 449n 1u {pulses})
Vphi2 phi2s 0 PULSE(0 {vdd} 475n 1n 1n 499n 1u {pulses})
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})

* pd rises in the fourth hold after run starts
Vpd pds 0 PWL(0 0 10.6u 0 10.601u {vdd})
Vip vips 0 {vcm}
Vin vins 0 {vcm}

.control
set num_threads=1
save i(vdd) vdd outp outn iref vcmrefs xdut.p1e xdut.p1d xdut.p1 xdut.p2 xdut.preset
tran 1n 14u 0 2n

* supply current, outputs and iref pin over two periods, from 1.4 us after pd rises
meas tran idd avg i(vdd) from=12u to=14u
let idd_pd_ua = -idd * 1e6
echo "idd_pd_ua = $&idd_pd_ua"

meas tran vref avg v(vcmrefs) from=12u to=14u
meas tran outp_max max v(outp) from=12u to=14u
meas tran outp_min min v(outp) from=12u to=14u
meas tran outn_max max v(outn) from=12u to=14u
meas tran outn_min min v(outn) from=12u to=14u
compose deviation values $&outp_max $&outp_min $&outn_max $&outn_min
let out_pd_mv = vecmax(abs(deviation - vref)) * 1e3
echo "out_pd_mv = $&out_pd_mv"

meas tran iref_max max v(iref) from=12u to=14u
meas tran vdd_min min v(vdd) from=12u to=14u
let iref_margin_mv = (vdd_min - iref_max) * 1e3
echo "iref_margin_mv = $&iref_margin_mv"

* every switch phase off and preset on from 20 ns after pd rises
meas tran p1e_max max v(xdut.p1e) from=10.62u to=14u
meas tran p1d_max max v(xdut.p1d) from=10.62u to=14u
meas tran p1_max max v(xdut.p1) from=10.62u to=14u
meas tran p2_max max v(xdut.p2) from=10.62u to=14u
meas tran preset_min min v(xdut.preset) from=10.62u to=14u
let preset_drop = vdd_min - preset_min
compose phase values $&p1e_max $&p1d_max $&p1_max $&p2_max $&preset_drop
let switch_max_mv = vecmax(phase) * 1e3
echo "switch_max_mv = $&switch_max_mv"
.endc
.end
