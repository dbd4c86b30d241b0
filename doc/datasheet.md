# rawtrack datasheet

rawtrack is a differential bootstrapped sample-and-hold in SKY130 (1.8 V devices) for the
housekeeping SAR ADC of a power-management chip. It samples a differential input of up to
1.0 Vpp at 1 MS/s and holds it at a 0.8 V output common mode into the ADC's 2 pF per side, with
no trim. A fully differential folded-cascode OTA with a weak-inversion pfet pair drives a
flip-around bottom-plate sampler on 6 pF MIM capacitors, and a switched-capacitor CMFB sets the
output common mode from the ADC's own reference. A sequencer brings it up from reset and raises
valid once the output common mode has settled. A power-down input turns every bias off at once,
with or without clocks, and a wake-up raises valid again after a count of its own.

Every figure on this page was printed by `.ci/run` on commit 15af421 (2026-12-25, 21 min 3 s of
wall time on this 8-core machine), in a clean clone with an empty HOME, unless its line names
another run. Two of the project's own rows, device_stress and body_reverse, are missed at
ff_hot (and device_stress at ss_hot) and stay open in signoff/pending; see Device stress. The source column says what was simulated:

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
| pd | in | active-high power-down, asynchronous, needs no clock; released through the same synchroniser |
| iref | in | 10 uA bias current; the pin is grounded inside in power-down, so the reference's current goes to vss |
| vcmref | in | output common-mode reference, 0.8 V; outp and outn rest at it in power-down |
| valid | out | high once the output common mode has settled after reset or a wake; falls within 3 ns of pd rising |
| vdd, vss | supply | |

## Specification rows

| row | limit | tt | worst, where | source |
|---|---|---|---|---|
| input-referred offset sigma, 30 fixed-seed mismatch samples | <= 0.8 mV | 0.600 mV | tt only | extracted core |
| mean held error at zero input, vcm 0.8, 0.9, 1.0 V | within 200 uV | -18.3 to 0.5 uV | -19.9 uV, ff_hot, vcm 1.0 V | extracted core |
| settling of a 1.0 V step to 0.5 mV from the start of hold | <= 350 ns | 144.7 ns | 153.7 ns, ss_hot | extracted core |
| SFDR, 1.0 Vpp at bin 29 of 64 coherent samples | >= 66 dB | 105.1 dB | 94.8 dB, ss_hot | extracted core |
| phase margin of the hold loop | >= 60 deg | 76.9 deg | 75.9 deg, ss_hot | extracted core |
| phase margin of the common-mode loop | >= 60 deg | 88.4 deg | 87.0 deg, ss_cold | extracted core |
| hold droop over 1 us, ff_hot | <= 0.5 mV | | 0.0001 mV, ff_hot | extracted core |
| supply current, tt, 1 MS/s | <= 400 uA | 209.5 uA | tt only | extracted core |
| power-up: output common mode within 2 mV | <= 50 us | 11.96 us | 12.96 us, ff_hot | extracted core |
| model against transistors, 64 held samples of a slow ramp | <= 0.5 mV | 0.0061 mV | 0.0104 mV, ff_hot | model and extracted core |
| logic bench failures | 0 | 0 | | Icarus |
| flow violations (routing, DRC, antenna) | 0 | 0 | | ORFS |
| worst setup or hold slack, slow corner, 5 % derate | >= 0 ns | 1.492 ns (hold) | | ORFS |
| worst setup or hold slack, fast corner, 5 % derate | >= 0 ns | 0.233 ns (hold) | | ORFS |
| stretch: SFDR of 4096 coherent samples | >= 72 dB | 113.7 dB | 96.6 dB, ff_hot | model |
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
| held output minus sampled input at +-0.5 V, vcm 0.8, 0.9, 1.0 V | within 0.5 mV | -0.172 to 0.153 mV | -0.194 mV, ff_hot, vcm 0.9 V | extracted core |
| settling at vcm 0.8 and 1.0 V | <= 350 ns | 122.4 to 154.7 ns | 168.1 ns, ss_hot, vcm 0.8 V | extracted core |
| SFDR at vcm 0.8 and 1.0 V | >= 66 dB | 104.5 to 106.6 dB | 93.5 dB, ss_hot, vcm 1.0 V | extracted core |
| hold-loop phase margin at vcm 0.8 and 1.0 V | >= 60 deg | 76.8 to 76.9 deg | 75.8 deg, ss_hot, vcm 1.0 V | extracted core |
| common-mode phase margin at vcm 0.8 and 1.0 V | >= 60 deg | 87.8 to 90.4 deg | 86.3 deg, ss_cold, vcm 1.0 V | extracted core |
| power-up at vcm 0.8 and 1.0 V | <= 50 us | 11.96 us | 12.96 us, ff_hot | extracted core |
| output common mode after power-up, vcm 0.8 to 1.0 V | 0.78 to 0.82 V | 0.798 to 0.806 V | 0.810 V, ss_hot, vcm 1.0 V | extracted core |
| output common mode at the zero bench's last ADC instant | 0.78 to 0.82 V | 0.802 to 0.809 V | 0.813 V, ff_hot, vcm 1.0 V | extracted core |
| output common mode, 30 mismatch samples | 0.78 to 0.82 V | 0.803 to 0.810 V | tt only | extracted core |
| vcmi buffer loop phase margin, track and hold loads | >= 60 deg | 69.1 deg | 68.6 deg, ss_cold | extracted core |
| model comparison with the gain error raised by 0.2 % | > 0.5 mV (must fail) | 0.989 mV | 0.988 mV, ss_cold | model and extracted core |
| device stress, largest \|VGS\|, \|VGD\| or \|VDS\|, share of max(1.95 V, vdd) | <= 100 % | 99.3 % | **106.2 %, ff_hot (missed; 102.7 % at ss_hot, missed)** | extracted core |
| forward body bias | <= 300 mV | 201.6 mV | 204.1 mV, ff_hot | extracted core |
| reverse body bias, share of max(1.95 V, vdd) | <= 100 % | 96.1 % | **102.4 %, ff_hot (missed)** | extracted core |
| power-down supply current, clocks running and stopped | <= 1 uA at tt | 0.0067 to 0.016 uA | tt only | extracted core |
| power-down supply current, every corner | <= 10 uA | 0.016 uA | 6.92 uA, ff_hot, clocks running | extracted core |
| outp and outn from vcmref in power-down | <= 100 mV | 0.003 mV | 0.011 mV, ss_hot | extracted core |
| vdd minus the iref pin in power-down | >= 0 mV | 1776 mV | 1579 mV, ss_hot | extracted core |
| highest phase level and preset's drop in power-down | <= 100 mV | 0.391 mV | 0.578 mV, ss_cold | extracted core |
| valid falling after pd rises, no clock edge | <= 5 ns | 2.83 to 2.85 ns | 2.85 ns, tt | extracted core |
| wake-up: output common mode within 2 mV from pd falling | <= 12 us | 7.95 us | 8.95 us, ff_hot | extracted core |
| wake-up: valid after the common mode has settled | >= 0 us | 8.02 us | 7.02 us, ff_hot, clocks stopped, vcm 0.8 V | extracted core |
| wake-up: first held sample after valid, minus +0.5 V | within 0.5 mV | -0.173 to -0.153 mV | -0.212 mV, ff_hot, clocks running, vcm 1.0 V | extracted core |
| core systematic input offset at zero input | within 100 uV | -35.7 uV | -36.5 uV, ss_cold | rc |
| OTA saturation margin, hold point and output extremes | >= 50 mV | 79.3 mV | 64.3 mV, ss_cold | schematic |
| OTA open-loop gain, centre | >= 72 dB | 79.4 dB | 78.7 dB, ss_cold | schematic |
| OTA open-loop gain, outputs 0.25 V from vcmo | >= 64 dB | 77.7 dB | 72.9 dB, ss_hot | schematic |
| bootstrapped switch Ron, 0.45 to 1.25 V | <= 500 Ohm | 177.6 Ohm | 285.8 Ohm, ss_hot | schematic |
| output short and CMFB switch Ron at 0.8 V | <= 40 kOhm | 4.31 kOhm | 15.7 kOhm, ss_cold | schematic |
| init preset switch Ron | <= 11 kOhm | 1.01 kOhm | 3.09 kOhm, ss_cold | schematic |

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
samples of the offset row give 0.600 mV against the budget's 0.579 mV of VT terms, and
`make montecarlo` (300 fixed-seed samples at tt, run on commit 15af421 in the clean clone of its
CI run, outside CI) gives 0.623 mV, with every sample's offset within -1.82 to 1.54 mV and every
output common mode within 0.802 to 0.811 V. The samples' draws follow the device list, so they
moved when the power-down devices went in: the same 30 seeds gave 0.608 mV on f216392, 0.664 mV on
e22c623 and 0.600 mV on 15af421, and 300 samples gave 0.602, 0.587 and 0.623 mV on the same
commits. The first 300-sample run, on commit 7c92edd, gave 0.849 mV because one sample's first
hold after reset was taken by input switches whose boost capacitors had never been charged; the
phase drivers were mended (doc/failures.md, item 36) before the later runs.

## Model

The model (model/rawtrack_sh.sv) takes every parameter from the model bench's own short
transistor runs at the same corner: a slow 16-sample sine (gain error, a2 and a3 from the
harmonics with their phase, the tracking lag), a zero-input run (offset, pedestal), and two
stretched holds after full-scale steps (slew, charge sharing, tau, droop). The slow ramp is used
only to compare. Figures from the same run, vcm 0.9 V:

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain error (%) | -0.0294 | -0.0297 | -0.0278 | -0.0314 |
| a2 (1/V) | -1.5e-6 | 0.01e-6 | -0.3e-6 | -1.2e-6 |
| a3 (1/V^2) | -3.3e-5 | -1.6e-5 | -2.4e-4 | -2.4e-4 |
| offset at the output (uV) | -9.1 | -8.3 | -7.9 | -9.9 |
| pedestal (mV) | 0.271 | 0.141 | 0.165 | 0.347 |
| tracking lag (ns) | 10.4 | 10.3 | 19.7 | 11.8 |
| charge-sharing fraction | 0.249 | 0.239 | 0.215 | 0.255 |
| tau (ns) | 20.7 | 19.4 | 21.1 | 20.8 |
| slew (V/us) | 8.41 | 8.82 | 7.76 | 8.30 |
| droop (mV/us) | -0.0002 | -0.0000 | -0.0003 | -0.0003 |
| ramp_err_mv, model against transistors | 0.0061 | 0.0088 | 0.0070 | 0.0104 |
| ramp_err_perturbed_mv, gain error raised by 0.2 % | 0.989 | 0.988 | 0.991 | 0.990 |
| SFDR of 4096 model samples at bin 1857 (dB) | 113.7 | 120.1 | 96.7 | 96.6 |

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
never reaches a switch while rst_n is low or pd high. Through reset and init the outputs stay
shorted and p2 low, but the input switches still open once a period, so their boost capacitors
are charged before the first sample.

Synthesis in the stock ORFS flow on sky130hd gives the sequencer 51 cells in 599 um2 of
standard-cell area (89 cells after routing, with taps and buffers). After routing, setup slack is
17.10 ns at the slow corner and 18.83 ns at the fast one; the slack rows above take the worst of
setup and hold, which is hold at both.

## Power-down

pd is asynchronous and needs no clock. An inverter in the bias cell makes en = not pd. In
power-down:

- the iref net is grounded by a switch, so the 10 uA from the reference goes straight to vss and
  every mirror on that net is off; the iref pin sits at 24 mV at tt (41 mV at ss_hot), far below vdd;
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

The budget from `make pd_budget`, run on commit 15af421 in the clean clone of its CI run, outside
CI, in nA (a block's term is the mean current into its own vdd pin; the sum is the pd bench's
idd_pd):

| block | tt, clocks stopped | tt, clocks running | ff_hot, clocks stopped | ff_hot, clocks running |
|---|---|---|---|---|
| phases | 6.0 | 15.3 | 4,385 | 4,477 |
| bias and vcmi buffer | 17.2 | 17.2 | 210 | 210 |
| input bootstrapped switches (two) | 1.5 | 1.5 | 1,126 | 1,126 |
| flip bootstrapped switches (two) | 1.5 | 1.5 | 1,126 | 1,126 |
| sampler | 0.002 | 0.002 | 0.026 | 0.026 |
| core (OTA and CMFB, extracted) | -19.5 | -19.5 | -21.2 | -21.2 |
| sum of the transistor blocks (idd_pd) | 6.7 | 16.0 | 6,827 | 6,919 |
| seq, routed, from its Liberty (`make leakage`) | 0.24 | 0.24 | 589 (ff_100C_1v95) | 589 (ff_100C_1v95) |
| total | 6.9 | 16.2 | 7,416 | 7,508 |

The core's term is a current out of its vdd pin, about 20 nA at both corners, near the bias
block's 17 nA at tt, so it may be the bias block's pull-up current returning through the core;
its path was not traced. At ff_hot the phase drivers' leakage is most of the budget: their logic holds p1, p1e,
p1d and p2 off and preset on, and the hvt pfets in the p1d and p2 output pairs took it from 9.6 to
6.9 uA of idd_pd (doc/failures.md, item 45). The Liberty figure for seq is at 100 C; at 125 C it
would be larger, and with it the total stays below 10 uA only if seq's leakage stays below
about 3 uA, which the kit's files cannot confirm (no 125 C Liberty).

## Wake-up

When pd falls, en rises with it and the bias, the OTA and the vcmi buffer restart while the
synchroniser releases seq on the next two falling edges of phi2. The wake bench
(benches/wake.sp) holds pd for 10 us, at vcm 0.8 and 1.0 V, with the clocks running through
power-down and with them stopped and restarted 1 us before pd falls, and samples the output
common mode once a period at the ADC instant, as the power-up bench does. The budget period by
period at ff_hot, the slowest corner (vcm 0.8 V, clocks stopped in power-down):

| period after pd falls | what happens | output common mode at the ADC instant |
|---|---|---|
| 1 | bias restarts; synchroniser, first flop; preset on | 0.825 V |
| 2 | synchroniser, second flop; seq released at its end | 0.791 V |
| 3, 4 | init: CMFB preset, outputs shorted, input switches refresh their boost capacitors | 0.801, 0.801 V |
| 5 | run: first sample and hold | 0.818 V |
| 6 to 9 | the CMFB brings the common mode in | 0.808, 0.803, 0.801, 0.800 V |
| 9 | within 2 mV of its final value (0.799 V), 8.95 us after pd falls | |
| 16 | valid rises, 15.98 us after pd falls; 7.02 us of margin | |

The first held sample after valid is within 0.212 mV of the +0.5 V input at every corner and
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
| tt | 1.95 V | 99.3 % | 201.6 mV | 96.1 % |
| ss_cold | 1.95 V | 96.7 % | 177.8 mV | 91.0 % |
| ss_hot | 1.95 V | **102.7 %** (in the wake-up) | 200.2 mV | 87.3 % |
| ff_hot | 1.98 V | **106.2 %** | 204.1 mV | **102.4 %** |

Two rows are missed and stay open in signoff/pending after three recorded attempts
(doc/failures.md, items 39 to 42 and 47). At ff_hot the bound is vdd itself, which bootsw holds across
M5, M2 and M7 at rest or at turn-off by design, and each clock edge kicks those nodes past it,
by up to 122 mV (xswin's M2, gate to drain, 2.102 V at an input switch's turn-off); mid sits at vdd, so XM9's reverse body bias
is the bound itself and the en_b edge takes it over. At ss_hot, in the wake-up, a bottom plate
left floating is pumped to 1.98 V by the vcmi buffer's recovery while the off input switch
stands off 2.0 V. The other rows built before power-down stay met.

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
vcmref, so the common mode reads 0.80 V; the first holds after run starts lift it by 11 to 22 mV,
and the CMFB brings it within 2 mV of its final value three to four periods later:

![power-up common mode](powerup_cm.png)

The drawn core (`make picture`):

![core layout](core_layout.png)
