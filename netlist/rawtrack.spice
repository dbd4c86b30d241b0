* rawtrack assembly (hand-written)

.subckt rawtrack vip vin outp outn phi1 phi2 rst_n pd iref vcmref valid vdd vss

* sequencer (rtl/seq.sv, compiled by make netlist) on the falling edge of phi2
Aseq_in [phi2 rst_n pd] [clock_d rst_n_d pd_d] seq_in
Aseq [clock_d rst_n_d pd_d] [run_d init_d valid_d] seq_logic
Aseq_out [run_d init_d valid_d] [run init valid] seq_out
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/netlist/seq.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* clock phases; rst_n gates run inside, so the logic's outputs only act once it is out of reset.
* pd forces preset on and every switch phase off inside, whether or not the clocks run.
Xphases phi1 phi2 run init rst_n p1e p1e_b p1d p1d_b p1 p1_b p2 p2_b preset vdd vss pd phases

* references from iref; pd grounds iref and holds every bias line at the rail that turns it off
Xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd vss pd bias

* vcmi buffer; its replica output and its error amplifier's input are separate pins,
* joined here, so that the vcmi bench can open its loop
Xvcmi iref vbp vcmi vcmi_cs vcmi_cs vdd vss pd vcmibuf

* input switches, closed in sampling
Xswip vip bp_p p1d p1d_b vdd vss bootsw
Xswin vin bp_n p1d p1d_b vdd vss bootsw

* flip switches, closed in hold; they follow the OTA outputs
Xswfp outp bp_p p2 p2_b vdd vss bootsw
Xswfn outn bp_n p2 p2_b vdd vss bootsw

* sampling capacitors, top-plate switches, output short
Xsampler bp_p bp_n xp xn outp outn vcmi p1e p1e_b p1 p1_b vdd vss sampler

* OTA with its CMFB. xp faces outp through Cs, so it takes the inverting input.
* vcmref, the ADC's own 0.8 V reference, sets the output common mode; it feeds
* only the CMFB's reference capacitors and the init preset.
* The CMFB output and the OTA's CMFB input are separate core pins, joined here,
* so that the loop bench can open the common-mode loop.
Xcore xn xp outp outn cmfb cmfb vbp vbpc vbn vbnc vcmref vbcm p1 p1_b p2 p2_b preset vdd vss core

.ends
