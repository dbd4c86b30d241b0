# rawtrack datasheet

rawtrack is a differential bootstrapped sample-and-hold in SKY130 (1.8 V devices) for the
housekeeping SAR ADC of a power-management chip. It samples a differential input of up to
1.0 Vpp at 1 MS/s and holds it at a 0.8 V output common mode into the ADC's 2 pF per side, with
no trim. A fully differential folded-cascode OTA with a weak-inversion pfet pair drives a
flip-around bottom-plate sampler on 6 pF MIM capacitors, and a switched-capacitor CMFB sets the
output common mode from the ADC's own reference. A sequencer brings it up from reset and raises
valid once the output common mode has settled.

Every figure on this page was printed by `.ci/run` on commit f216392 (2026-12-25, 9 min 40 s of
wall time on this 8-core machine), in a clean clone with an empty HOME, unless its line names
another run. The source column says what was simulated:

| source | meaning |
|---|---|
| extracted core | the whole circuit in ngspice, the core (OTA and CMFB) from the C-only extraction of its drawn layout, every other block from its xschem schematic, the sequencer in Icarus through d_cosim |
| schematic | the block's schematic alone (signoff/schematic.toml) |
| rc | the core alone from its extraction with wiring resistance (signoff/core.toml) |
| model | the real-number model, with parameters fitted at that corner |
| Icarus | the logic's testbenches |
| ORFS | the sequencer after the stock OpenROAD flow on sky130hd |

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| input | up to 1.0 Vpp differential, common mode 0.8 to 1.0 V, through 1 kOhm per side |
| clocks | phi1 high 0 to 450 ns, phi2 high 475 to 975 ns, 1 us period, 1 ns edges |
| reference current iref | 10 uA into the pin |
| vcmref | 0.8 V (the ADC's common-mode reference), 1 kOhm source |
| load | 2 pF per side (the ADC) |
| corners simulated | tt (1.80 V, 27 C); ss_cold (1.62 V, -40 C, res and cap high); ss_hot (1.62 V, 125 C, res and cap high); ff_hot (1.98 V, 125 C, res and cap low) |

## Pins

| pin | direction | function |
|---|---|---|
| vip, vin | in | differential input |
| outp, outn | out | held differential output; outp - outn follows vip - vin |
| phi1, phi2 | in | non-overlapping clock phases: sample in phi1, hold in phi2 |
| rst_n | in | active-low reset, asserted asynchronously, released through a two-flop synchroniser |
| iref | in | 10 uA bias current |
| vcmref | in | output common-mode reference, 0.8 V |
| valid | out | high once the output common mode has settled after reset |
| vdd, vss | supply | |

## Specification rows

| row | limit | tt | worst, where | source |
|---|---|---|---|---|
| input-referred offset sigma, 30 fixed-seed mismatch samples | <= 0.8 mV | 0.608 mV | tt only | extracted core |
| mean held error at zero input, vcm 0.8, 0.9, 1.0 V | within 200 uV | -18.5 to 0.6 uV | -20.0 uV, ff_hot, vcm 1.0 V | extracted core |
| settling of a 1.0 V step to 0.5 mV from the start of hold | <= 350 ns | 144.5 ns | 151.3 ns, ss_hot | extracted core |
| SFDR, 1.0 Vpp at bin 29 of 64 coherent samples | >= 66 dB | 107.3 dB | 92.3 dB, ss_cold | extracted core |
| phase margin of the hold loop | >= 60 deg | 76.9 deg | 75.9 deg, ss_hot | extracted core |
| phase margin of the common-mode loop | >= 60 deg | 88.5 deg | 87.3 deg, ss_cold | extracted core |
| hold droop over 1 us, ff_hot | <= 0.5 mV | | 0.0002 mV, ff_hot | extracted core |
| supply current, tt, 1 MS/s | <= 400 uA | 209.4 uA | tt only | extracted core |
| power-up: output common mode within 2 mV | <= 50 us | 11.96 us | 11.96 us at every corner | extracted core |
| model against transistors, 64 held samples of a slow ramp | <= 0.5 mV | 0.0065 mV | 0.0183 mV, ff_hot | model and extracted core |
| logic bench failures | 0 | 0 | | Icarus |
| flow violations (routing, DRC, antenna) | 0 | 0 | | ORFS |
| worst setup or hold slack, slow corner, 5 % derate | >= 0 ns | 1.493 ns (hold) | | ORFS |
| worst setup or hold slack, fast corner, 5 % derate | >= 0 ns | 0.237 ns (hold) | | ORFS |
| stretch: SFDR of 4096 coherent samples | >= 72 dB | 110.5 dB | 97.7 dB, ff_hot | model |
| stretch: sampled noise, estimate from .noise | < 120 uVrms | 89.4 uVrms | 108.5 uVrms, ff_hot | extracted core |

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
figure is an estimate: the noise across the sampling capacitors in track, integrated over all
frequencies, added in power to the held output's noise in hold.

| corner | track (uVrms) | hold (uVrms) | total (uVrms) |
|---|---|---|---|
| tt | 36.0 | 81.9 | 89.4 |
| ss_cold | 30.0 | 67.5 | 73.8 |
| ss_hot | 38.7 | 89.1 | 97.1 |
| ff_hot | 43.9 | 99.3 | 108.5 |

## The project's own rows

| row | limit | tt | worst, where | source |
|---|---|---|---|---|
| held output minus sampled input at +-0.5 V, vcm 0.8, 0.9, 1.0 V | within 0.5 mV | -0.160 to 0.165 mV | 0.239 mV, ss_cold, vcm 0.8 V | extracted core |
| settling at vcm 0.8 and 1.0 V | <= 350 ns | 109.1 to 154.0 ns | 167.5 ns, ss_hot, vcm 0.8 V | extracted core |
| SFDR at vcm 0.8 and 1.0 V | >= 66 dB | 100.5 to 103.3 dB | 84.5 dB, ss_hot, vcm 1.0 V | extracted core |
| hold-loop phase margin at vcm 0.8 and 1.0 V | >= 60 deg | 76.8 to 76.9 deg | 75.8 deg, ss_hot, vcm 1.0 V | extracted core |
| common-mode phase margin at vcm 0.8 and 1.0 V | >= 60 deg | 87.8 to 90.5 deg | 86.4 deg, ss_cold, vcm 1.0 V | extracted core |
| power-up at vcm 0.8 and 1.0 V | <= 50 us | 11.96 us | 12.96 us, ff_hot, vcm 0.8 V | extracted core |
| output common mode after power-up, vcm 0.8 to 1.0 V | 0.78 to 0.82 V | 0.798 to 0.806 V | 0.810 V, ss_hot, vcm 1.0 V | extracted core |
| output common mode at the zero bench's last ADC instant | 0.78 to 0.82 V | 0.801 to 0.809 V | 0.814 V, ff_hot, vcm 1.0 V | extracted core |
| output common mode, 30 mismatch samples | 0.78 to 0.82 V | 0.802 to 0.809 V | tt only | extracted core |
| vcmi buffer loop phase margin, track and hold loads | >= 60 deg | 69.2 deg | 68.7 deg, ss_cold | extracted core |
| model comparison with the gain error raised by 0.2 % | > 0.5 mV (must fail) | 0.989 mV | 0.988 mV, ss_cold | model and extracted core |
| core systematic input offset at zero input | within 100 uV | -35.7 uV | -36.5 uV, ss_cold | rc |
| OTA saturation margin, hold point and output extremes | >= 50 mV | 79.3 mV | 64.3 mV, ss_cold | schematic |
| OTA open-loop gain, centre | >= 72 dB | 79.4 dB | 78.7 dB, ss_cold | schematic |
| OTA open-loop gain, outputs 0.25 V from vcmo | >= 64 dB | 77.7 dB | 72.9 dB, ss_hot | schematic |
| bootstrapped switch Ron, 0.45 to 1.25 V | <= 500 Ohm | 178.8 Ohm | 288.8 Ohm, ss_hot | schematic |
| output short and CMFB switch Ron at 0.8 V | <= 40 kOhm | 4.31 kOhm | 15.7 kOhm, ss_cold | schematic |
| init preset switch Ron | <= 11 kOhm | 1.01 kOhm | 3.09 kOhm, ss_cold | schematic |

## Offset budget

The OTA's random offset follows the four-term expression for a folded cascode ("Differential
Amplifiers and Offset Analysis", the part on Huijsing's treatment). Referred to the input through
the feedback factor beta of the hold loop,

    VOS = (1/beta) sqrt( dVT_pair^2 + (gm_n/gm_p)^2 dVT_sink^2 + (gm_s/gm_p)^2 dVT_source^2 + dbeta terms )

where each dVT is the difference between the two halves, sqrt(2) A_VT / sqrt(W L) for the area of
one half. A_VT is the kit's mismatch coefficient (5.856 mV um for pfet_01v8, 3.356 mV um for
nfet_01v8, on VT only). The cascodes add nothing to first order. The op bench prints every term
at the hold point at tt on the schematic (gm ratios and beta from the operating point):

| term | devices, one half | area a half | A_VT | dVT of the pair of halves | gm ratio | at the input |
|---|---|---|---|---|---|---|
| pair | 4 units of pfet_01v8 W 500 L 0.5 | 1,000 um2 | 5.856 mV um | 0.262 mV | 1 | 0.415 mV |
| sinks | 2 halves of nfet_01v8 W 56 L 7 | 784 um2 | 3.356 mV um | 0.169 mV | gm_n/gm_p = 1.213 | 0.326 mV |
| sources | pfet_01v8 W 120 L 6 | 720 um2 | 5.856 mV um | 0.309 mV | gm_s/gm_p = 0.487 | 0.239 mV |
| current factor | every device above | | 1 % um, assumed | | | 0.109 mV |
| RSS of the VT terms | | | | | | 0.579 mV |
| RSS of all four | | | | | | 0.590 mV |

The input column divides by beta = 0.631. The kit models no current-factor mismatch, so that term
is an estimate at an assumed 1 % um and is absent from the mismatch run. The 30 fixed-seed
samples of the offset row give 0.608 mV against the budget's 0.579 mV of VT terms, and
`make montecarlo` (300 fixed-seed samples at tt, run on the circuit of commit f216392 outside CI)
gives 0.602 mV, with every sample's offset within -1.64 to 1.87 mV and every output common mode
within 0.801 to 0.810 V. The first 300-sample run, on commit 7c92edd, gave 0.849 mV because one
sample's first hold after reset was taken by input switches whose boost capacitors had never been
charged; the phase drivers were mended (doc/failures.md, item 36) before this run.

## Model

The model (model/rawtrack_sh.sv) takes every parameter from the model bench's own short
transistor runs at the same corner: a slow 16-sample sine (gain error, a2 and a3 from the
harmonics with their phase, the tracking lag), a zero-input run (offset, pedestal), and two
stretched holds after full-scale steps (slew, charge sharing, tau, droop). The slow ramp is used
only to compare. Figures from the same run, vcm 0.9 V:

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain error (%) | -0.0292 | -0.0298 | -0.0285 | -0.0318 |
| a2 (1/V) | -1.0e-6 | -4.2e-6 | 4.0e-6 | -1.1e-6 |
| a3 (1/V^2) | -4.8e-5 | 1.1e-5 | -2.1e-4 | -2.1e-4 |
| offset at the output (uV) | -9.2 | -8.3 | -7.9 | -9.9 |
| pedestal (mV) | 0.252 | 0.111 | 0.142 | 0.311 |
| tracking lag (ns) | 10.5 | 10.3 | 20.0 | 11.9 |
| charge-sharing fraction | 0.250 | 0.248 | 0.222 | 0.253 |
| tau (ns) | 20.4 | 19.0 | 20.8 | 20.5 |
| slew (V/us) | 8.50 | 9.02 | 7.83 | 8.34 |
| droop (mV/us) | -0.0001 | -0.0000 | -0.0003 | -0.0003 |
| ramp_err_mv, model against transistors | 0.0065 | 0.0075 | 0.0143 | 0.0183 |
| ramp_err_perturbed_mv, gain error raised by 0.2 % | 0.989 | 0.988 | 0.992 | 0.990 |
| SFDR of 4096 model samples at bin 1857 (dB) | 110.5 | 119.6 | 97.9 | 97.7 |

## Sequencer

| event | after rst_n is released |
|---|---|
| reset released inside (two-flop synchroniser on the falling edge of phi2) | 2 periods |
| init (CMFB preset, outputs shorted) | from reset to the end of period 6, four periods after the synchroniser's release |
| run (first sampling period) | period 7 |
| valid | 28 periods after run starts |

The valid count is more than twice the worst power-up figure with the sequencer in (12.96 us,
ff_hot, vcm 0.8 V). In the power-up bench valid rises 35.98 us after the supply reaches its
value. run and init change only in the 25 ns gap between phi2 falling and phi1 rising, and the
phase drivers gate run with rst_n and init, so an unknown level from the logic never reaches a
switch while rst_n is low. Through reset and init the outputs stay shorted and p2 low, but the
input switches still open once a period, so their boost capacitors are charged before the first
sample.
Synthesis in the stock ORFS flow on sky130hd gives the sequencer 34 cells in 425 um2 of
standard-cell area. After routing, setup slack is 17.14 ns at the slow corner and 18.90 ns at the
fast one; the slack rows above take the worst of setup and hold, which is hold at both.

## Area

| item | area |
|---|---|
| drawn core (OTA and CMFB), layout bounding box | 76,816 um2 |
| sampling capacitors, 8 MIM units of 27.24 x 27.24 um | 5,936 um2 |
| hold load, 2 MIM units of 22.3 x 22.3 um | 995 um2 |
| bias and vcmi buffer MIM | about 900 um2 |

## Plots

The held spectrum at tt, on the transistors (64 samples) and on the model (4096 samples):

![held spectrum](held_spectrum.png)

The 1.0 V step at each corner, error against the final value from the start of hold:

![step at each corner](step_corners.png)

The output common mode at power-up, sampled at the ADC instant of each period. The benches
release rst_n 2 us after the supply is up. Through reset and init the outputs are shorted at
vcmref, so the common mode reads 0.80 V; the first holds after run starts lift it by 14 to 23 mV,
and the CMFB brings it within 2 mV of its final value four to five periods later:

![power-up common mode](powerup_cm.png)

The drawn core (`make picture`):

![core layout](core_layout.png)
