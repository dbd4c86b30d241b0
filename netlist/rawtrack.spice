* rawtrack assembly (hand-written)

.subckt rawtrack vip vin outp outn phi1 phi2 rst_n iref vcmref valid vdd vss

* clock phases; rst_n gates run inside, so the logic's outputs only act once it is out of reset.
* Until the sequencer drives them, run is tied high and init low.
Xphases phi1 phi2 vdd vss rst_n p1e p1e_b p1d p1d_b p1 p1_b p2 p2_b preset vdd vss phases

* references from iref
Xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd vss bias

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

* valid stays low until the sequencer drives it
XMvalid valid vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
