* stress: voltages across every MOS of the switches and the sampler over full-scale inputs
.param vcm = 1.0

.include $ROOT/netlist/rawtrack.spice
.include $ROOT/benches/dut.inc
.include $ROOT/build/netlist/stress_saves.inc
Vdd vdd 0 {vdd}

.include $ROOT/benches/clocks.inc
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
* power-down entered in sampling at 9.2 us and left at 10 us, at the start of a period with phi2
* low (a release while phi2 is high fails body_forward; doc/failures.md, item 59); the wake takes
* the power-up counts, so run starts again at about 16 us
Vpd pds 0 PWL(0 0 9.2u 0 9.201u {vdd} 10u {vdd} 10.001u 0)

* +0.5 V differential through reset, init and the first hold (period 7), -0.5 V for the next
* sample and hold, then back to +0.5 V in the middle of that hold, so that each input switch
* stands off 1.25 V against a bottom plate held at 0.55 V and then closes onto it
Vip vips 0 PWL(0 {vcm+0.25} 7980n {vcm+0.25} 7981n {vcm-0.25} 8700n {vcm-0.25} 8701n {vcm+0.25}
+ 16980n {vcm+0.25} 16981n {vcm-0.25})
Vin vins 0 PWL(0 {vcm-0.25} 7980n {vcm-0.25} 7981n {vcm+0.25} 8700n {vcm+0.25} 8701n {vcm-0.25}
+ 16980n {vcm-0.25} 16981n {vcm+0.25})

.control
set num_threads=1
* The trapezoidal rule rings by up to 0.1 V on the phase lines at their edges (p2 at 2.08 V
* with vdd at 1.98 V, ff_hot), which this bench would read as stress, so we integrate by Gear.
option method=gear
tran 1n 18.1u 0 1n
write stress_wave.raw
.endc
.end
