# rawtrack datasheet

rawtrack is a differential bootstrapped sample-and-hold in SKY130 (1.8 V devices) for the
housekeeping SAR ADC of a power-management chip. It samples a differential input of up to
1.0 Vpp at 1 MS/s and holds it at a 0.8 V output common mode into the ADC's 2 pF per side, with
no trim. A fully differential folded-cascode OTA with a weak-inversion pfet pair drives a
flip-around bottom-plate sampler on 6 pF MIM capacitors, and a switched-capacitor CMFB sets the
output common mode from the ADC's own reference. A sequencer brings it up from reset and raises
valid once the output common mode has settled. A power-down input turns every bias off at once,
with or without clocks, and a wake-up raises valid again after a count of its own.

Every figure on this page was printed by `.ci/run` on commit 213dd2b (2026-12-26, 18 min 12 s
of wall time on this 8-core machine), in a clean clone with an empty HOME, unless its line names
another run. Two of the project's own rows, device_stress and body_reverse, are missed at ff_hot
and stay open in signoff/pending; see Device stress. The source column says what was simulated:

| source | meaning |
|---|---|
| extracted | the whole circuit in ngspice, bootsw, the sampler, the core (OTA and CMFB), the bias and the vcmi buffer from the C-only extractions of their drawn layouts, the phase drivers from their xschem schematic, the sequencer in Icarus through d_cosim |
| block | a drawn block alone from its C-only extraction (signoff/bootsw.toml, sampler.toml, bias.toml) |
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
| pd | in | active-high power-down, asynchronous, needs no clock; released through the same synchroniser. Release pd while phi2 is low. A release while phi2 is high fails the forward body bias row (see Device stress). |
| iref | in | 10 uA bias current; the pin is grounded inside in power-down, so the reference's current goes to vss |
| vcmref | in | output common-mode reference, 0.8 V; outp and outn rest at it in power-down |
| valid | out | high once the output common mode has settled after reset or a wake; falls within 3 ns of pd rising |
| vdd, vss | supply | |

## Specification rows

| row | limit | tt | worst, where | source |
|---|---|---|---|---|
| input-referred offset sigma, 30 fixed-seed mismatch samples | <= 0.8 mV | 0.624 mV | tt only | extracted |
| mean held error at zero input, vcm 0.8, 0.9, 1.0 V | within 200 uV | -6.4 to 0.3 uV | -7.1 uV, ff_hot, vcm 1.0 V | extracted |
| settling of a 1.0 V step to 0.5 mV from the start of hold | <= 350 ns | 157.2 ns | 168.0 ns, ss_hot | extracted |
| SFDR, 1.0 Vpp at bin 29 of 64 coherent samples | >= 66 dB | 100.1 dB | 93.0 dB, ff_hot | extracted |
| phase margin of the hold loop | >= 60 deg | 77.2 deg | 76.3 deg, ss_hot | extracted |
| phase margin of the common-mode loop | >= 60 deg | 88.1 deg | 86.6 deg, ss_cold | extracted |
| hold droop over 1 us, ff_hot | <= 0.5 mV | | 0.0004 mV, ff_hot | extracted |
| supply current, tt, 1 MS/s | <= 400 uA | 210.0 uA | tt only | extracted |
| power-up: output common mode within 2 mV | <= 50 us | 11.96 us | 12.96 us, ff_hot | extracted |
| model against transistors, 64 held samples of a slow ramp | <= 0.5 mV | 0.0049 mV | 0.0155 mV, ss_cold | model and extracted |
| logic bench failures | 0 | 0 | | Icarus |
| flow violations (routing, DRC, antenna) | 0 | 0 | | ORFS |
| worst setup or hold slack, slow corner, 5 % derate | >= 0 ns | 1.492 ns (hold) | | ORFS |
| worst setup or hold slack, fast corner, 5 % derate | >= 0 ns | 0.233 ns (hold) | | ORFS |
| stretch: SFDR of 4096 coherent samples | >= 72 dB | 109.0 dB | 95.6 dB, ff_hot | model |
| stretch: sampled noise, estimate from .noise | < 120 uVrms | 87.2 uVrms | 105.5 uVrms, ff_hot | extracted |

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
figure is an estimate: the noise across the sampling capacitors in track, integrated over all
frequencies, added in power to the held output's noise in hold.

| corner | track (uVrms) | hold (uVrms) | total (uVrms) |
|---|---|---|---|
| tt | 35.1 | 79.8 | 87.2 |
| ss_cold | 29.3 | 65.9 | 72.2 |
| ss_hot | 37.9 | 87.1 | 95.0 |
| ff_hot | 42.7 | 96.5 | 105.5 |

## The project's own rows

| row | limit | tt | worst, where | source |
|---|---|---|---|---|
| held output minus sampled input at +-0.5 V, vcm 0.8, 0.9, 1.0 V | within 0.5 mV | -0.158 to 0.151 mV | -0.189 mV, ff_hot, vcm 1.0 V | extracted |
| settling at vcm 0.8 and 1.0 V | <= 350 ns | 149.2 to 162.7 ns | 176.0 ns, ss_hot, vcm 0.8 V | extracted |
| SFDR at vcm 0.8 and 1.0 V | >= 66 dB | 93.2 to 102.5 dB | 93.2 dB, tt, vcm 0.8 V | extracted |
| hold-loop phase margin at vcm 0.8 and 1.0 V | >= 60 deg | 77.2 to 77.3 deg | 76.2 deg, ss_hot, vcm 1.0 V | extracted |
| common-mode phase margin at vcm 0.8 and 1.0 V | >= 60 deg | 87.5 to 90.0 deg | 85.9 deg, ss_cold, vcm 1.0 V | extracted |
| power-up at vcm 0.8 and 1.0 V | <= 50 us | 11.96 us | 12.96 us, ff_hot | extracted |
| output common mode after power-up, vcm 0.8 to 1.0 V | 0.78 to 0.82 V | 0.798 to 0.806 V | 0.810 V, ss_hot, vcm 1.0 V | extracted |
| output common mode at the zero bench's last ADC instant | 0.78 to 0.82 V | 0.802 to 0.809 V | 0.812 V, ss_hot, vcm 1.0 V | extracted |
| output common mode, 30 mismatch samples | 0.78 to 0.82 V | 0.803 to 0.809 V | tt only | extracted |
| vcmi buffer loop phase margin, track and hold loads | >= 60 deg | 66.1 deg | 66.0 deg, ss_cold | extracted |
| model comparison with the gain error raised by 0.2 % | > 0.5 mV (must fail) | 0.988 mV | 0.988 mV, ss_cold | model and extracted |
| device stress, largest \|VGS\|, \|VGD\| or \|VDS\|, share of max(1.95 V, vdd) | <= 100 % | 97.0 % | **102.6 %, ff_hot (missed)** | extracted |
| forward body bias, pd released while phi2 is low (a release while phi2 is high fails it) | <= 300 mV | 195.7 mV | 195.7 mV, tt | extracted |
| reverse body bias, share of max(1.95 V, vdd) | <= 100 % | 94.6 % | **102.1 %, ff_hot (missed)** | extracted |
| power-down supply current, clocks running and stopped | <= 1 uA at tt | 0.010 to 0.011 uA | tt only | extracted |
| power-down supply current, every corner | <= 10 uA | 0.011 uA | 7.82 uA, ff_hot, clocks stopped | extracted |
| outp and outn from vcmref in power-down | <= 100 mV | 0.002 mV | 0.009 mV, ss_hot | extracted |
| vdd minus the iref pin in power-down | >= 0 mV | 1778 mV | 1580 mV, ss_hot | extracted |
| highest phase level and preset's drop in power-down | <= 100 mV | 0.379 mV | 0.470 mV, ff_hot | extracted |
| valid falling after pd rises, no clock edge | <= 5 ns | 2.83 ns | 2.85 ns, ff_hot | extracted |
| wake-up: output common mode within 2 mV from pd falling | <= 12 us | 7.95 us | 8.95 us, ff_hot | extracted |
| power-up on a 100 us ramp, rst_n released at its end, vcm 0.8 V: valid after the common mode has settled | >= 0 us | | 23.02 us, ff_hot (24.02 us, ss_cold) | extracted |
| wake-up: valid after the common mode has settled | >= 0 us | 8.02 us | 7.02 us, ff_hot, clocks stopped, vcm 0.8 V | extracted |
| wake-up: first held sample after valid, minus +0.5 V | within 0.5 mV | -0.158 to -0.151 mV | -0.194 mV, ff_hot, clocks stopped, vcm 1.0 V | extracted |
| core systematic input offset at zero input | within 100 uV | -11.0 uV | -11.2 uV, ss_cold | rc |
| OTA saturation margin, hold point and output extremes | >= 50 mV | 79.3 mV | 64.3 mV, ss_cold | schematic |
| OTA open-loop gain, centre | >= 72 dB | 79.4 dB | 78.7 dB, ss_cold | schematic |
| OTA open-loop gain, outputs 0.25 V from vcmo | >= 64 dB | 77.7 dB | 72.9 dB, ss_hot | schematic |
| bootstrapped switch Ron, 0.45 to 1.25 V | <= 500 Ohm | 175.9 Ohm | 283.4 Ohm, ss_hot | schematic |
| output short and CMFB switch Ron at 0.8 V | <= 40 kOhm | 4.31 kOhm | 15.7 kOhm, ss_cold | schematic |
| init preset switch Ron | <= 11 kOhm | 1.01 kOhm | 3.09 kOhm, ss_cold | schematic |
| bootsw Ron at 0.45 and 1.25 V, the drawn switch alone | <= 500 Ohm | 164.0 Ohm | 281.9 Ohm, ss_hot | block |
| sampler: xp against xn and bp_p against bp_n, extracted capacitance | within 0.5 fF | 0.0025 fF | 0.0025 fF, every corner | block |
| vcmi buffer output resistance at 1 kHz | <= 2 kOhm | 28.1 Ohm | 78.0 Ohm, ss_hot | block |

The wake rows ran at vcm 0.8 and 1.0 V, with the clocks running through power-down and with them
stopped and restarted 1 us before pd falls; the pd rows with the clocks running and stopped.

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
samples of the offset row give 0.624 mV against the budget's 0.579 mV of VT terms, and
`make montecarlo` (300 fixed-seed samples at tt, run on commit 213dd2b, outside CI) gives
0.583 mV, with every sample's offset within -1.55 to 1.30 mV and every output common mode within
0.802 to 0.810 V. The samples' draws follow the device list, so they moved when the power-down
devices went in and again when the other blocks were drawn: the same 30 seeds gave 0.608 mV on
f216392, 0.664 mV on e22c623, 0.600 mV on 15af421, 0.527 mV on 53fb1cf and 0.624 mV on 213dd2b,
and 300 samples gave 0.602, 0.587, 0.623, 0.587 and 0.583 mV on the same commits. The first
300-sample run, on commit 7c92edd, gave 0.849 mV because one sample's first hold after reset was taken by input switches whose boost capacitors had never been charged; the
phase drivers were mended (doc/failures.md, item 36) before the later runs.

## Model

The model (model/rawtrack_sh.sv) takes every parameter from the model bench's own short
transistor runs at the same corner: a slow 16-sample sine (gain error, a2 and a3 from the
harmonics with their phase, the tracking lag), a zero-input run (offset, pedestal), and two
stretched holds after full-scale steps (slew, charge sharing, tau, droop). The slow ramp is used
only to compare. Figures from the same run, vcm 0.9 V:

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain error (%) | -0.0287 | -0.0292 | -0.0296 | -0.0297 |
| a2 (1/V) | 0.4e-6 | 0.04e-6 | 3.1e-6 | 3.4e-6 |
| a3 (1/V^2) | -5.7e-5 | -4.3e-5 | -1.4e-4 | -2.7e-4 |
| offset at the output (uV) | -3.2 | -2.8 | -3.0 | -3.6 |
| pedestal (mV) | -0.204 | -0.150 | -0.119 | -0.302 |
| tracking lag (ns) | 10.6 | 10.3 | 20.1 | 12.1 |
| charge-sharing fraction | 0.252 | 0.084 | 0.158 | 0.260 |
| tau (ns) | 22.2 | 22.0 | 24.8 | 22.2 |
| slew (V/us) | 7.69 | 42.4 | 21.9 | 7.62 |
| droop (mV/us) | -0.0001 | -0.0001 | 0.0001 | 0.0001 |
| ramp_err_mv, model against transistors | 0.0049 | 0.0155 | 0.0103 | 0.0081 |
| ramp_err_perturbed_mv, gain error raised by 0.2 % | 0.988 | 0.988 | 0.992 | 0.992 |
| SFDR of 4096 model samples at bin 1857 (dB) | 109.0 | 111.3 | 100.9 | 95.6 |

At ss_cold and ss_hot the two stretched holds no longer separate charge sharing from slew: the
fit gives a small charge-sharing fraction with a fast slew (0.084 and 42.4 V/us at ss_cold),
where the runs with only the core drawn gave 0.24 and 8.8 V/us. Both describe the same held
values to within the ramp comparison's 0.0155 mV, so the model is kept as fitted; the cause in
the extracted transients was not traced.

## Sequencer

| event | after rst_n is released (power-up) | after pd falls (wake) |
|---|---|---|
| released inside (two-flop synchroniser on the falling edge of phi2) | 2 periods | 2 periods |
| init (CMFB preset, outputs shorted) | four periods after the release, to the end of period 6 | two periods after the release (WAKE_INIT_PERIODS), to the end of period 4 |
| run (first sampling period) | period 7 | period 5 |
| valid | 28 periods after run starts | 12 periods after run starts (WAKE_SETTLE_PERIODS) |

seq tells a wake from a power-up by one flag, which rises with valid and is cleared only by rst_n
or an illegal state; a release of pd with the flag clear, such as a power-up with pd high, takes
the power-up counts. The valid count is more than twice the worst power-up figure with the
sequencer in (12.96 us, ff_hot). In the power-up bench valid rises 35.98 us after the supply
reaches its value. The wake count is more than twice the worst settling after run starts in the
wake bench (8.95 us from pd falling at ff_hot, five periods after run); valid rises 15.98 us
after pd falls. run and init change only in the 25 ns gap between phi2 falling and phi1 rising,
and the phase drivers gate run with rst_n, pd and init, so an unknown level from the logic
never reaches a switch while rst_n is low or pd high. While rst_n is low the outputs stay
shorted and p2 low, but the input switches still open once a period, so their boost capacitors
are charged before the first sample. From a release of rst_n or pd until run starts the input
switches stay closed together with the top-plate switches, so no sampling-capacitor plate floats
while vcmi and the OTA restart.

rst_n must be held low until vdd is within its range (the chip's power-on reset). seq counts periods
from the release and knows nothing of the supply, and with rst_n tied to a slowly ramping supply
valid can rise before the supply is up. The powerup_ramp bench (benches/powerup_ramp.sp) ramps vdd
from 0 to its corner value in 100 us with the clocks running, releases rst_n at the end of the ramp
and samples the output common mode once a period at the ADC instant, at vcm 0.8 V. Its row,
powerup_ramp_valid, asks for valid to rise after the common mode has settled within 2 mV. Times are
from the end of the ramp (the CI run on 213dd2b):

| corner | common mode within 2 mV | valid rises | margin | final common mode |
|---|---|---|---|---|
| ss_cold | 9.96 us | 33.98 us | 24.02 us | 0.7996 V |
| ff_hot | 10.96 us | 33.98 us | 23.02 us | 0.7951 V |

The same bench with rst_n rising with the supply (`signoff sim signoff/rawtrack.toml powerup_ramp
--corner ss_cold --at por=0` on commit 53fb1cf with the bench added, outside CI) shows the case
that the requirement rules out. The release is seen halfway up the ramp (the logic's input threshold in the
benches is half the corner's vdd), and valid rises 16.02 us before the end of it, while the common
mode is still 1.18 V at the first sample after the ramp and settles within 2 mV only 10.96 us after
the ramp ends (margin -26.98 us).

Synthesis in the stock ORFS flow on sky130hd gives the sequencer 51 cells in 599 um2 of
standard-cell area (89 cells after routing, with taps and buffers). After routing, setup slack is
17.10 ns at the slow corner and 18.83 ns at the fast one; the slack rows above take the worst of
setup and hold, which is hold at both.

## Power-down

pd is asynchronous and needs no clock; release it while phi2 is low (see Pins). An inverter in
the bias cell makes en = not pd. In power-down:

- the iref net is grounded by a switch, so the 10 uA from the reference goes straight to vss and
  every mirror on that net is off; the iref pin sits at 22 mV at tt (40 mV at ss_hot), far below vdd;
- vbp and vbpc are pulled to vdd and vbnc and vbcm to vss, which turns off the OTA, the CMFB and
  the vbcm replica with no device added in the drawn core;
- a series pfet opens the vcmi buffer's divider, and the follower's gate and vcmi are held at vss;
- inside phases, pd forces preset on and p1, p1e, p1d and p2 off asynchronously, so outp and outn
  rest at vcmref through the existing preset switches (no device on outp, outn, xp or xn), and
  the bootstrapped switches rest off with their boost capacitors charged to vdd;
- seq clears its state as rst_n does, and valid falls within 3 ns.

The pd bench (benches/pd.sp) enters power-down in sampling and takes the mean supply current
over two periods from 1.4 us after pd rises, with the clocks running and with them stopped.
`make pd_budget` (benches/pd_budget.sp) splits that current block by block with a zero-volt
source in each block's supply, at tt and ff_hot. The sequencer is a d_cosim instance in the
transistor benches and draws nothing there; its term is the routed netlist's leakage summed from
the kit's Liberty (`make leakage`; the kit has no 125 C file, so ff_100C_1v95 stands in for
ff_hot and understates it).

The budget from `make pd_budget`, run on commit 213dd2b, outside CI, in nA (a block's term is the
mean current into its own vdd pin; the sum is the pd bench's idd_pd):

| block | tt, clocks stopped | tt, clocks running | ff_hot, clocks stopped | ff_hot, clocks running |
|---|---|---|---|---|
| phases | 7.2 | 8.1 | 5,371 | 4,935 |
| bias and vcmi buffer | 18.7 | 18.7 | 207 | 207 |
| input bootstrapped switches (two) | 1.5 | 1.5 | 1,129 | 1,129 |
| flip bootstrapped switches (two) | 1.5 | 1.5 | 1,129 | 1,129 |
| sampler | 0.002 | 0.002 | 0.026 | 0.026 |
| core (OTA and CMFB, extracted) | -18.8 | -18.8 | -19.6 | -19.6 |
| sum of the transistor blocks (idd_pd) | 10.1 | 11.0 | 7,817 | 7,381 |
| seq, routed, from its Liberty (`make leakage` on b4199df's routed netlist, outside CI) | 0.24 | 0.24 | 589 (ff_100C_1v95) | 589 (ff_100C_1v95) |
| total | 10.4 | 11.3 | 8,406 | 7,970 |

The core's term is a current out of its vdd pin, about 19 nA at both corners, near the bias
block's 19 nA at tt, so it may be the bias block's pull-up current returning through the core;
its path was not traced. At ff_hot the phase drivers' leakage is most of the budget: their logic holds p1, p1e,
p1d and p2 off and preset on, and the hvt pfets in the p1d and p2 output pairs took it from 9.6 to
6.9 uA of idd_pd (doc/failures.md, item 45). The gate that holds the input switches closed from a
release until run (item 55) added about 1 uA with the clocks stopped (4,385 to 5,371 nA). The Liberty figure for seq is at 100 C; at 125 C it
would be larger, and with it the total stays below 10 uA only if seq's leakage stays below
about 2.2 uA, which the kit's files cannot confirm (no 125 C Liberty).

## Wake-up

When pd falls, en rises with it and the bias, the OTA and the vcmi buffer restart while the
synchroniser releases seq on the next two falling edges of phi2. The wake bench
(benches/wake.sp) holds pd for 10 us, at vcm 0.8 and 1.0 V, with the clocks running through
power-down and with them stopped and restarted 1 us before pd falls, and samples the output
common mode once a period at the ADC instant, as the power-up bench does. The budget period by
period at ff_hot, the slowest corner (vcm 0.8 V, clocks stopped in power-down):

| period after pd falls | what happens | output common mode at the ADC instant |
|---|---|---|
| 1 | bias restarts; synchroniser, first flop; preset on | 0.809 V |
| 2 | synchroniser, second flop; seq released at its end | 0.791 V |
| 3, 4 | init: CMFB preset, outputs shorted, input and top-plate switches closed | 0.801, 0.801 V |
| 5 | run: first sample and hold | 0.815 V |
| 6 to 9 | the CMFB brings the common mode in | 0.805, 0.800, 0.797, 0.796 V |
| 9 | within 2 mV of its final value (0.795 V), 8.95 us after pd falls | |
| 16 | valid rises, 15.98 us after pd falls; 7.02 us of margin | |

The first held sample after valid is within 0.194 mV of the +0.5 V input at every corner and
case. The output common mode after a wake at each corner, vcm 1.0 V, clocks stopped:

![wake-up common mode](wake_cm.png)

## Device stress

The bootstrapped nodes reach vin + vdd. The kit documents its 1.8 V MOS models as valid for
|VDS| and |VGS| up to 1.95 V and VBS from +0.3 to -1.95 V (SkyWater PDK documentation, Device
Details, 1.8V NMOS FET), and the supply reaches 1.98 V at ff_hot, so the bound at a corner is the
larger of 1.95 V and its vdd. The stress bench (benches/stress.sp, integrated by Gear) saves every
terminal of every MOS in the four bootstrapped switches and the sampler, over a full-scale input
at vin_cm 1.0 V, a power-down entry in sampling at 9.2 us and a wake-up at 10 us;
benches/stress.py prints the worst device and its share of the bound.

| corner | bound | largest \|VGS\|, \|VGD\|, \|VDS\| | forward body bias | reverse body bias |
|---|---|---|---|---|
| tt | 1.95 V | 97.0 % | 195.7 mV | 94.6 % |
| ss_cold | 1.95 V | 92.2 % | 190.4 mV | 85.4 % |
| ss_hot | 1.95 V | 87.9 % | 181.8 mV | 85.1 % |
| ff_hot | 1.98 V | **102.6 %** | 186.0 mV | **102.1 %** |

Two rows are missed at ff_hot and stay open in signoff/pending (doc/failures.md, items 39 to
42, 55 and 56). There the bound is vdd itself (1.98 V), which the constant-VGS switch holds
across M2, M5 and M7 at rest or at turn-off by design, and the phase drivers' own edges
overshoot vdd by 30 to 70 mV: the worst is xswin's M8, 2.031 V gate to source at a clock edge
(9.001 us), and p1d_b reached 2.024 V at pd exit in the runs of item 55. mid sits at vdd, so XM9's reverse body bias is
the bound itself and the en_b edge takes it over (2.021 V). Nothing short of a boost voltage
below vdd at the high supply and slower driver edges would meet the bound there. The wake-up's
floating bottom plate, which set the figure at the other corners once the blocks were
extracted, is gone: from a release of rst_n or pd until run starts the input and top-plate
switches are held closed together (item 55).

These figures hold for pd released while phi2 is low; the stress bench releases it at the start
of a period, as phi1 rises. A release while phi2 is high fails the forward body bias row: p2
rises with phi2_en before the released state raises p1d, so the input and flip switches conduct
together for a moment, the input switches' boost capacitors lose charge, and at their first
turn-off M4's drain junction is forward biased (doc/failures.md, item 59).

## Area

Each drawn block's layout bounding box, from its own configuration's figures:

| block | area |
|---|---|
| core (OTA and CMFB) | 27,143 um2 |
| sampler (Cs, hold load, top-plate switches, output short) | 14,534 um2 |
| bias | 15,176 um2 |
| vcmi buffer | 8,681 um2 |
| bootsw, one of four | 1,750 um2 |
| the blocks together, bootsw four times | 72,535 um2 |

The sampler holds 8 Cs units of 27.24 x 27.24 um (5,936 um2 of MIM) and 2 hold-load units of
22.3 x 22.3 um (995 um2); the vcmi buffer holds a 30 x 30 um MIM (900 um2) on its error amplifier's output. The phase drivers and the
sequencer (599 um2 of standard cells) are not drawn yet, and neither is the macro that joins the
blocks.

## Plots

The held spectrum at tt, on the transistors (64 samples) and on the model (4096 samples):

![held spectrum](held_spectrum.png)

The 1.0 V step at each corner, error against the final value from the start of hold:

![step at each corner](step_corners.png)

The output common mode at power-up, sampled at the ADC instant of each period. The benches
release rst_n 2 us after the supply is up. Through reset and init the outputs are shorted at
vcmref, so the common mode reads 0.80 V; the first holds after run starts lift it by 11 to 22 mV,
and the CMFB brings it within 2 mV of its final value three to four periods later:

![power-up common mode](powerup_cm.png)

The drawn blocks (`make picture`), core, sampler, bias, vcmi buffer and bootsw:

![core layout](core_layout.png)
![sampler layout](sampler_layout.png) ![bias layout](bias_layout.png)
![vcmi buffer layout](vcmibuf_layout.png) ![bootsw layout](bootsw_layout.png)
