# Design review table

The plan was reviewed before any circuit existed (findings R1 to R10), and a second reading of
the plan added four cases (S1 to S4). Each row names the failing case, its severity, the fix,
and the test or run that shows it handled. A status of "open" means the row's test runs and the
case is not closed yet; "pending" means the part it needs is not built yet.

| finding | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | ss_cold, vcmi 0.5 V: the weak-inversion pair's source at 1.6 V starves the tail | high | vcmi made by a pair replica at the pair's current density, 7/9 vdd minus its VSG, buffered; pair n-well on its common source; pair L 0.5 um; tail not cascoded | `op` bench (row sat_margin, at least 50 mV for every OTA device, tail margin printed) at every corner, vin_cm 0.8 and 1.0 V | handled: worst 52.7 mV (ss_hot) |
| R2 | ss_hot and ff_hot: the output window is too narrow for the device stacks | high | vcmo = 4/9 vdd from like res_high_po resistors; stacks budgeted at 125 C | `op` bench at both output extremes (row sat_margin) at every corner | handled; vcmo's range (0.72 to 0.88 V) stays open as S1 |
| R3 | ss_cold: flip, output-short and CMFB switches do not conduct with gates at vdd | high | flip switches are the bootstrapped bootsw cell; output short and CMFB switches are lvt | `switch` bench (row switch_ron, at most 500 Ohm over 0.45 to 1.25 V) at every corner; the loop bench includes the flip switches' pole | handled: worst 288 Ohm (ss_hot) |
| R4 | offset budget with Cp 1.5 pF: the pair term cannot be met | medium | Cs 6 pF a side, pair 1,000 um2 a side, Cp from the pair's Cgg | `op` bench prints cp_pf and beta; offset row (30 fixed-seed samples) | handled: 0.687 mV against 0.8 mV, above the 0.56 mV budget |
| R5 | ss_hot: 60 dB of OTA gain at the swing edges gives HD3 near -70 dB | medium | OTA gain at least 72 dB at the centre and 64 dB at the edges | `gain` bench (rows ota_gain_centre, ota_gain_edge) at every corner; sfdr row | handled: 74.9 and 66.0 dB worst; SFDR 86.5 dB worst |
| R6 | the loop bench's DC point is not the hold state | high | the loop bench corrects a noiseless DC path on every floating node until its operating point equals the hold transient's, and fails beyond 10 mV; run at vin_cm 0.8, 0.9 and 1.0 V | `loop` bench prints op_error_mv and gives no phase margin when it exceeds 10 mV | handled |
| R7 | the model comparison is circular | high | parameters from the model's own short transistor decks, never from a static sweep | the model command bench | pending (model not built) |
| R8 | power-up cannot settle as measured | medium | output common mode sampled once a period at the ADC instant; fails unless ten samples follow the last one outside 2 mV; run at vin_cm 0.8, 0.9 and 1.0 V | `powerup` bench and its post script (tests/test_measure.py) | handled |
| R9 | reset release asynchronous to the sequencer's clock | high | two-flop synchroniser on the falling edge of phi2 | the logic bench and reset test | pending (sequencer not built) |
| R10 | a whole sign-off may take more than 30 minutes | medium | benches start from the init preset plus a few periods; long sweeps are make targets | the CI run's time, recorded in the README | handled: 4 min 4 s on 8 cores |
| S1 | the output common mode follows the supply (0.72 V at 1.62 V, 0.88 V at 1.98 V) and no row checks it | medium | none yet: a supply-independent reference needs an architecture change and its review | project row output_cm (0.8 V within 20 mV) at every corner | open, listed in signoff/pending |
| S2 | no row compares the held output with the sampled input, so a gain error can ship | high | project row | project row held_gain_error (held minus input at +0.5 and -0.5 V, within 0.5 mV) at every corner, from the step bench | handled: worst -0.43 mV (ff_hot), schematic |
| S3 | step and sfdr only run at one input common mode | medium | project rows at vin_cm 0.8 and 1.0 V | rows settling_vcm, sfdr_vcm, pm_hold_vcm, pm_cm_vcm, powerup_vcm; the op bench covers both for headroom | handled |
| S4 | C-only extraction hides the wiring resistance that makes systematic offset | high | the held-error run of the drawn core is to use a resistance extraction of the supply and source wiring | the layout issue | pending (layout not drawn) |
