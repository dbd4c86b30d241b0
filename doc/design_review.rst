Design review table
===================

The plan was reviewed before any circuit existed (R1 to R10). A second reading of the plan added
four cases (S1 to S4), the first cut was reviewed after it landed (C1 to C7), and the revised
plan, which brought in the ``vcmref`` input, was reviewed once more (A1 to A5). The built
specification was then reviewed (D1 to D4), and so was the plan for power-down, device stress and
the remaining layouts (B1 to B5). A fourth review, with the blocks drawn, added E1 to E5, and a
reading of the documents added E6. Each row gives the failing case, its severity, the fix (or the
reason there is none) and the test or run that covers it. "Pending" means the part the row needs is not built yet and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ss_cold, vcmi 0.5 V: the weak-inversion pair's source sits near 1.6 V and starves the pMOS tail
     - high
     - vcmi from a replica of one pair unit under a replica tail, held by a loop so the tail keeps 2/9 vdd; pair n-well on its common source; pair L 0.5 um
     - op bench in signoff/schematic.toml (row sat_margin, at least 50 mV on every OTA device, tail margin printed) at every corner, vin_cm 0.8 and 1.0 V
   * - R2
     - ss_hot and ff_hot: the output window is too narrow for the device stacks
     - high
     - superseded by C1: the output common mode is vcmref (0.8 V at every supply), and the stacks are re-centred (C2, A1)
     - op bench at both output extremes (row sat_margin) at every corner
   * - R3
     - ss_cold: flip, output-short and CMFB switches do not conduct with gates at vdd
     - high
     - flip switches are the bootstrapped bootsw cell; the output short and the CMFB switches are lvt; the flip switch's pole is inside the loop bench
     - switch bench (rows switch_ron, cm_switch_ron, init_switch_ron) at every corner; loop bench
   * - R4
     - offset budget with Cp 1.5 pF: the pair term cannot be met
     - medium
     - Cs 6 pF a side, pair 1,000 um2 a side, Cp from the pair's Cgg at its operating point
     - op bench prints cp_pf, beta and the budget term by term; row offset_sigma (30 fixed-seed samples at tt)
   * - R5
     - ss_hot: 60 dB of OTA gain at the swing edges gives HD3 near -70 dB
     - medium
     - OTA gain at least 72 dB at the centre and 64 dB at the edges, every corner
     - gain bench (rows ota_gain_centre, ota_gain_edge) at every corner; rows sfdr and sfdr_vcm
   * - R6
     - the loop bench's DC point is not the hold state
     - high
     - the loop bench corrects a noiseless DC path on every floating node until its operating point equals the hold transient's, and fails beyond 10 mV
     - loop bench prints op_error_mv and stops above 10 mV; rows pm_hold, pm_cm and their _vcm rows
   * - R7
     - the model comparison is circular
     - high
     - the model's parameters come from its own short transistor decks at the corner (a slow sine's harmonics with their phase, a zero-input run, two stretched holds after full-scale steps), never from a static sweep; the 64-sample ramp only compares
     - model command bench: rows model_ramp (at most 0.5 mV, every corner) and model_ramp_perturbed (the same comparison with the gain error raised by 0.2 % must exceed 0.5 mV); tests/test_model.py on cases of known parameters; fault_circuit_model (top-plate switch drawn 10 um wide moves the model's offset and fails held_error)
   * - R8
     - power-up cannot settle as measured
     - medium
     - output common mode sampled once a period at the ADC instant; fails unless ten samples follow the last one outside 2 mV
     - powerup bench and its post script (tests/test_measure.py); rows powerup, powerup_vcm, output_cm
   * - R9
     - reset release asynchronous to the sequencer's clock
     - high
     - two-flop synchroniser on the falling edge of phi2 (asynchronous assert, synchronous release), illegal states decode to reset, rst_n into it the only false path; the phase drivers gate run with rst_n and init
     - logic bench: reset test releasing rst_n at -2, 0 and +2 ns around a phi2 edge and with the clock stopped, failing on any unknown output, and the self-checking testbench around the model (row logic_bench); flow rows flow_violations, flow_slack_slow, flow_slack_fast; fault_logic (preset count one period long)
   * - R10
     - a whole sign-off may take more than 30 minutes
     - medium
     - benches start from the init preset plus a few periods; long sweeps and the crossings are make targets
     - the CI run's time, recorded in the README
   * - S1
     - the output common mode follows the supply (0.72 V at 1.62 V, 0.88 V at 1.98 V)
     - medium
     - taken as C1
     - row output_cm
   * - S2
     - no row compares the held output with the sampled input, so a gain error can ship
     - high
     - project row held_gain_error (held minus input at +0.5 and -0.5 V, within 0.5 mV)
     - row held_gain_error from the step bench, every corner, vin_cm 0.8, 0.9 and 1.0 V, extracted core
   * - S3
     - step and sfdr only run at one input common mode
     - medium
     - project rows at vin_cm 0.8 and 1.0 V
     - rows settling_vcm, sfdr_vcm, pm_hold_vcm, pm_cm_vcm, powerup_vcm; the op bench covers both for headroom
   * - S4
     - C-only extraction hides the wiring resistance that makes systematic offset
     - high
     - source and supply straps drawn 2 um wide, common-centroid and star-connected; the core's own configuration extracts with resistance
     - row core_offset in signoff/core.toml (within 100 uV, parasitics rc) at tt, ss_cold, ss_hot and ff_hot; the whole-circuit rows take the C-only extraction (tool: row core_rc in signoff/pending)
   * - C1
     - the held output common mode follows the supply: 0.720 V at ss_cold and ss_hot, 0.872 V at ff_hot
     - high
     - a vcmref input, the ADC's own 0.8 V reference through 1 kOhm, feeds only the CMFB's reference capacitors and the init preset; the 4/9 vdd tap and its buffer are gone
     - row output_cm (0.8 V within 20 mV) at every corner and vin_cm 0.8, 0.9 and 1.0 V; row output_cm_mismatch over 30 fixed-seed samples at tt
   * - C2
     - C1 narrows the output side at 1.62 V: 52.7 mV of saturation margin at ss_hot before the change
     - high
     - taken with A1: PMOS sources at VOV 0.2 V (L 6, 720 um2), PMOS cascodes at 0.1 V, NMOS cascodes L 3
     - row sat_margin (op bench) and rows ota_gain_centre, ota_gain_edge at every corner, vin_cm 0.8 and 1.0 V
   * - C3
     - the bias block holds 33,700 um2 of MIM, 5.7 times the sampling capacitors
     - medium
     - the decoupling goes: the bias block's MIM falls from 31,884 um2 (37 capacitors, without the vcmo buffer that C1 removed) to 900 um2, the vcmi buffer's compensation capacitor, against 5,936 um2 of sampling capacitors, both summed from the netlists; vbn's copy is 30 kOhm with no capacitor, and vbcm comes from a replica of one OTA half, a low-impedance source for the refresh charge
     - MIM area summed over cap_mim_m3_1 in build/netlist/bias.spice and sampler.spice; rows powerup, settling and held_gain_error at every corner
   * - C4
     - the output common mode is still settling while the differential benches run (0.829 V against a final 0.872 V at ff_hot)
     - medium
     - the init preset lands on the final level (vbcm from the OTA-half replica), the bias lines settle in hundreds of nanoseconds without decoupling, and Cr = Cc cuts the effect of the refresh switches' residual charge to a third
     - row output_cm_mismatch (zero bench at its last ADC instant, 30 samples, every one within 20 mV of 0.8 V); rows powerup and powerup_vcm
   * - C5
     - the stretch noise row misses 120 uV (126 uV at tt, 149 uV at ff_hot)
     - low
     - a 2 pF differential hold load across the outputs in the sampler (two crossed 1 pF MIM units, outside the drawn core), paid for with settling margin
     - row noise (stretch) at every corner, met at each (doc/failures.md, item 32); rows settling and pm_hold
   * - C6
     - the held gain error is near its limit before the layout adds coupling (-0.43 mV at ff_hot)
     - high
     - taken with A2: the gain bench prints 1/(A beta) at 0.5 V; the flip switch's hot leakage cut (bootsw XM8 at L 0.5); inputs kept off the outputs in the layout
     - row held_gain_error on the extracted core at every corner and vin_cm 0.8, 0.9 and 1.0 V
   * - C7
     - the leaf schematics are written by a script from device lists
     - medium
     - every leaf cell is drawn in xschem as its wired circuit with the size reasons beside the devices, and the schematics are the sources; place.py and the device lists are gone; the short scripts that typed out the first drawings were removed once later edits had left them behind (E4)
     - doc/schematics.md: each redrawn cell's netlist against the one it replaced (Netgen matches every cell uniquely with no property error, and the text is identical); lvs and drc in signoff/core.toml
   * - A1
     - ss_hot, outp at 1.05 V: the PMOS cascode keeps at most 7 mV of saturation margin
     - high
     - overdrive moved to the NMOS side: PMOS sources at VOV 0.2 V, PMOS cascodes at 0.1 V, wide-swing replicas re-sized to match
     - row sat_margin at every corner; rows ota_gain_edge and sfdr
   * - A2
     - ff_hot: the schematic's held gain error leaves the layout under 1 fF of output-to-input coupling
     - high
     - schematic held gain error at most 0.25 mV at every corner before drawing; the layout keeps each input off the outputs and the folding nodes; no neutralising capacitance is needed because the extraction shows no output-to-input coupling
     - row held_gain_error on the extracted core at every corner and vin_cm 0.8, 0.9 and 1.0 V
   * - A3
     - C-only extraction cannot see the source-strap resistance in the held error
     - high
     - straps 2 um wide, common-centroid and star-connected; the whole-circuit rows stay on the C-only extraction because the rc netlist stalls their transients
     - row core_offset (rc) in signoff/core.toml; pending row core_rc with its tool: reason
   * - A4
     - the CMFB and output-short switches lose 80 mV of gate drive at ss_cold
     - medium (in part)
     - the switch bench now covers the output short and every CMFB and init switch at its node's voltage
     - rows cm_switch_ron and init_switch_ron at every corner
   * - A5
     - the vcmi buffer is a feedback amplifier whose stability is not shown
     - medium
     - the vcmi buffer is a cell of its own, and its loop is opened at a probe with both its sampling and its hold load
     - row pm_vcmi (vcmi bench) at every corner
   * - D1
     - the drawn core is 76,816 um2 for 7,136 um2 of gate area (9.3 %), and its wires and their coupling scale with it
     - medium
     - the core's tiers stand in three rows side by side and its tracks run only as far as their devices: 27,143 um2 with the pair's common-centroid array, the sinks', sources' and cascodes' common centroids, the guard rings, equal inp and inn and no output-to-input coupling kept
     - the [[goal]] on core.area_um2 (at most 30,000 um2) and core_offset with rc in signoff/core.toml, the planted layout fault; every row of signoff/rawtrack.toml on the new extraction
   * - D2
     - ss_cold, input at 1.25 V: bootsw's XM9 stands off 2.026 V drain to source at the turn-off edge, and no check looks at device voltages
     - high
     - a stress bench over full-scale inputs at vin_cm 1.0 V, with a power-down entry and a wake-up, against the kit's 1.95 V or vdd; the switch changed as in B2
     - rows device_stress, body_forward and body_reverse at every corner; met at tt, ss_cold and ss_hot since the wake-up fix (E1), missed at ff_hot after three recorded attempts, in ``signoff/pending`` with their best figures (doc/failures.md, items 39 to 42, 47 and 55)
   * - D3
     - four of the five analog blocks are schematics in every whole-circuit row, so the sampler's top-plate asymmetry and the switches' boosted-gate coupling never reach held_error
     - high
     - bootsw, the sampler, the bias and the vcmi buffer (now a top-level cell) drawn, each checked by its own configuration and simulated from its C-only extraction in every whole-circuit row; the phase drivers stay a schematic until they are drawn with the macro
     - rows bootsw_ron (signoff/bootsw.toml), sampler_cap_balance with the planted fault sampler_unit_half caught by LVS (signoff/sampler.toml) and vcmi_rout (signoff/bias.toml) at every corner; every row of signoff/rawtrack.toml on the extractions
   * - D4
     - ss_hot, vcm 0.9 V: the step keeps 40 uV at 250 ns, decaying with about 75 ns
     - low
     - none needed: the source is the common-mode loop recovering from the slewing excursion (unity gain at 1.7 MHz), converted to the differential output at 5.8 uV a mV at full scale; the differential loop gain shows no doublet
     - doc/failures.md, item 38 (step and loop benches at ss_hot, vcm 0.9 V); row settling
   * - B1
     - every corner: synchroniser, a four-period init and the common mode's settling add to 10 to 11 us with the bias already on, and one shared valid count would cut the power-up wait
     - high
     - en rises with pd falling; seq takes pd like rst_n, presets for two periods after a wake and raises valid after a wake count of its own (12 periods), set from the wake bench's worst figure with a margin of more than two
     - rows wake_settle, wake_valid, wake_first_sample and pd_valid_fall at every corner, vin_cm 0.8 and 1.0 V, clocks running or stopped in power-down; the logic bench's pd cases
   * - B2
     - ss_cold, vin 1.25 V: XM11 holds mid at vdd - VT, so XM9 stands off about vin + VT
     - high
     - mid held at vdd by a pfet gated by en_b; M8's gate through 20 kOhm with a fast pull-down and a dummy on mid, so that the pgate and mid kicks stay inside the bound at tt, ss_cold and ss_hot
     - rows device_stress and body_reverse at every corner (open at ff_hot, E3; CI on 213dd2b: device_stress 102.59 % and body_reverse 102.09 % at ff_hot)
   * - B3
     - tt, power-down: the bench's 10 uA keeps the iref mirrors biased, and the vcmi divider draws 1.78 uA
     - high
     - iref grounded by a switch, a series switch at the top of the vcmi divider, the follower's gate and vcmi held at vss, the pd-gated devices 0.5 um long
     - rows idd_pd_tt and idd_pd with the clocks running and stopped; fault_power_down (iref's switch left out) fails idd_pd; the block budget of ``make pd_budget``
   * - B4
     - the macro's tracks between sampler and core: 0.1 fF of clock coupling that differs between xp and xn costs about 30 uV of held error, and no block's extraction sees it
     - high
     - open: the routing rule for xp and xn and the rows on the whole macro's extraction come with the macro
     - not built yet
   * - B5
     - pd with the clocks running: a grounded output would fight the preset switches, which tie the outputs to vcmref
     - medium
     - vcmref is the power-down output level, through the existing preset switches, which pd forces on asynchronously in the phase drivers while it forces p1, p1e, p1d and p2 off; no device is added on outp, outn, xp or xn
     - rows out_pd and switches_pd with the clocks running and stopped
   * - E1
     - ss_hot, wake-up of the stress bench: the input switches' bottom plates float between p1d pulses while the top plates follow vcmi's restart, so one is pumped from 1.25 V to 1.98 V with vdd at 1.62 V and the off switch stands off 2.00 V (device_stress 102.7 %); with the blocks extracted the same case read 109.84 % at tt
     - high
     - from a release of rst_n or pd until run is latched the phase drivers hold the input switches closed together with the top-plate switches, so no plate floats while vcmi and the OTA restart; seq and the model are unchanged (doc/failures.md, items 42, 47, 54 and 55)
     - row device_stress at every corner with the stress bench's wake case as before (CI on 213dd2b: 96.96 % at tt, 92.15 % at ss_cold, 87.91 % at ss_hot; ff_hot as E3); the wake, power-up and pd rows; the logic bench
   * - E2
     - ff_hot, an input switch's turn-off: M3 grounds the boost capacitor's bottom plate while M2 still conducts, the input net dips behind its 1 kOhm for about 0.3 ns and M2 stands off 2.01 V gate to drain
     - low
     - none made: discharging the gate first does not work in this switch (M5 holds the gate to top until bot is grounded); four attempts recorded with their figures, the best a 20 kOhm gate resistor on M3 (1.954 V), not drawn yet; the sample is frozen at p1e, so no row moves
     - doc/failures.md, item 56 (stress waveforms at ff_hot, outside CI)
   * - E3
     - ff_hot, every edge: the bound is vdd itself, which the constant-VGS switch holds across M2, M5 and M7 and XM9's body at rest by design, and the phase drivers' edges overshoot vdd by 30 to 70 mV
     - medium
     - none short of a boost voltage below vdd at the high supply and slower driver edges; the two rows stay pending at ff_hot with this analysis and their best figures
     - rows device_stress and body_reverse at ff_hot (``signoff/pending``; CI on 213dd2b: 102.59 % and 102.09 %)
   * - E4
     - xschem/drawing/ typed out the first drawings and no longer produced what is committed
     - low
     - the scripts and the schematics' notes that named them were removed; git keeps them
     - none needed
   * - E5
     - ss_cold, vcm 0.8 V, a 100 us supply ramp with rst_n rising with the supply: the release is seen halfway up the ramp and valid rises 16 us before vdd reaches 1.62 V, with the output common mode still at 1.18 V
     - medium
     - the datasheet requires rst_n held low until vdd is within its range (the chip's power-on reset); seq is unchanged
     - row powerup_ramp_valid (benches/powerup_ramp.sp, rst_n released at the end of a 100 us ramp) at ss_cold and ff_hot; the failing case with ``--at por=0``, outside CI
   * - E6
     - tt, pd released while phi2 is high: M4 forward biased 471 mV
     - low
     - documents require release while phi2 is low; circuit unchanged
     - body_forward (release with phi2 low); doc/failures.md, item 59
