* pd_budget: power-down supply current block by block, the assembly with a supply meter on each block
.param vcm = 0.9
.param clocks = 1

* the assembly's blocks as netlist/rawtrack.spice places them, each fed through its own meter
Aseq_in [phi2 rst_n pd] [clock_d rst_n_d pd_d] seq_in
Aseq [clock_d rst_n_d pd_d] [run_d init_d valid_d] seq_logic
Aseq_out [run_d init_d valid_d] [run init valid] seq_out
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/netlist/seq.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Xphases phi1 phi2 run init rst_n p1e p1e_b p1d p1d_b p1 p1_b p2 p2_b preset vdd_phases 0 pd phases
Xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd_bias 0 pd bias
Xvcmi iref vbp vcmi vcmi_cs vcmi_cs vdd_bias 0 pd vcmibuf
Xswip vip bp_p p1d p1d_b vdd_input 0 bootsw
Xswin vin bp_n p1d p1d_b vdd_input 0 bootsw
Xswfp outp bp_p p2 p2_b vdd_flip 0 bootsw
Xswfn outn bp_n p2 p2_b vdd_flip 0 bootsw
Xsampler bp_p bp_n xp xn outp outn vcmi p1e p1e_b p1 p1_b vdd_sampler 0 sampler
Xcore xn xp outp outn cmfb cmfb vbp vbpc vbn vbnc vcmref vbcm p1 p1_b p2 p2_b preset vdd_core 0 core

* meters
Vphases vdd vdd_phases 0
Vbias vdd vdd_bias 0
Vinput vdd vdd_input 0
Vflip vdd vdd_flip 0
Vsampler vdd vdd_sampler 0
Vcore vdd vdd_core 0

* reference, source impedance and ADC load, as benches/dut.inc
Iref 0 iref 10u
Rirefp iref 0 100Meg
Rsp vips vip 1k
Rsn vins vin 1k
Vcmref vcmrefs 0 0.8
Rcmref vcmrefs vcmref 1k
Cadcp outp 0 2p
Cadcn outn 0 2p
Rphi1 phi1s phi1 100
Rphi2 phi2s phi2 100
Rrst rst_ns rst_n 1k
Rpd pds pd 1k
Vdd vdd 0 {vdd}

* stimulus as in the pd bench
.param pulses = {clocks > 0.5 ? 1000 : 11}
Vphi1 phi1s 0 PULSE(0 {vdd} 0 1n 1n 449n 1u {pulses})
Vphi2 phi2s 0 PULSE(0 {vdd} 475n 1n 1n 499n 1u {pulses})
Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})
Vpd pds 0 PWL(0 0 10.6u 0 10.601u {vdd})
Vip vips 0 {vcm}
Vin vins 0 {vcm}

.control
set num_threads=1
save i(vdd) i(vphases) i(vbias) i(vinput) i(vflip) i(vsampler) i(vcore)
tran 1n 14u 0 2n

* means over the pd bench's window, in nA; a meter reads positive into its block
meas tran total avg i(vdd) from=12u to=14u
let total_na = -total * 1e9
echo "total_na = $&total_na"
meas tran phases avg i(vphases) from=12u to=14u
let phases_na = phases * 1e9
echo "phases_na = $&phases_na"
meas tran bias avg i(vbias) from=12u to=14u
let bias_na = bias * 1e9
echo "bias_na = $&bias_na"
meas tran input avg i(vinput) from=12u to=14u
let input_na = input * 1e9
echo "input_na = $&input_na"
meas tran flip avg i(vflip) from=12u to=14u
let flip_na = flip * 1e9
echo "flip_na = $&flip_na"
meas tran sampler avg i(vsampler) from=12u to=14u
let sampler_na = sampler * 1e9
echo "sampler_na = $&sampler_na"
meas tran core avg i(vcore) from=12u to=14u
let core_na = core * 1e9
echo "core_na = $&core_na"
.endc
.end
