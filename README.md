# rawtrack

rawtrack is a differential bootstrapped sample-and-hold in SKY130 (1.8 V devices) for the
housekeeping SAR ADC of a power-management chip. It samples divided-down rail and battery
voltages at 1 MS/s: up to 1.0 Vpp differential around a common mode of 0.8 to 1.0 V, driven
through 1 kOhm per side, held at a 0.8 V output common mode into the ADC's 2 pF per side, from
a 1.62 to 1.98 V supply over -40 to 125 C. The input-referred offset sigma is at most 0.8 mV
with no trim. A power-down input turns it off at once, with no clock, and a wake-up brings it
back with valid raised after a count of its own.

The amplifier is what sets it apart. A five-transistor OTA loses accuracy because its mirror
devices see different drain voltages, so its systematic offset moves with the operating point.
rawtrack's OTA is a fully differential folded cascode in which no device is diode-connected on
one side only, so that error does not arise. Its pfet_01v8 input pair runs in weak inversion
(1,000 um2 a side), while its cascoded NMOS sinks and PMOS sources run in strong inversion. The
sinks' and sources' threshold mismatch then reaches the input scaled by gm_n/gm_p and gm_s/gm_p,
and the random offset is sized term by term from the four-term offset expression.

## Block diagram

```
   phi1 phi2     rst_n  pd       iref (10 uA into the pin)           vcmref (the ADC's 0.8 V)
     |    |        |    |          |                                   |
     |    |      +-v----v+         |                                   |
     |    +----->|  seq  |--> valid|                                   |
     |    |      +-------+         |                                   |
     |    |   run, init |  rst_n   |   pd                              |
  +--v----v-------------v---v--+  +v---v--------+                      |
  |       phases (pd: preset)  |  |  bias (pd:  |--> vbp vbpc vbn vbnc |
  +----------------------------+  |  all off)   |--> vbcm              |
   p1e p1d p1 p2 preset           +-------------+                      |
                                  |  vcmibuf    |--> vcmi              |
                                  +-------------+                      |
  positive half shown; the negative half is its mirror (vin, bp_n, xn, inp, outn)
                                                                       v
  vip -- 1 kOhm --[bootsw p1d]-- bp_p --|| Cs 6 pF ||-- xp --> inn  core (ota+cmfb)  outp --+-- ADC 2 pF
                                  |                       |       vcmo = vcmref            |
                                  +-----------------------|--[bootsw p2, flip]-------------+
                                                          +--[p1e]-- vcmi      outp --[p1]-- outn
                                                                               outp --|| 2 pF ||-- outn (hold load)
```
In sampling (p1) the bootstrapped input switches connect vip and vin to the bottom plates of
the sampling capacitors Cs, whose top plates (the OTA inputs xp and xn) are tied to vcmi; the OTA
outputs are shorted and the CMFB refreshes. At the end of sampling p1e opens the top-plate
switches first, so the sampled charge is frozen at a fixed potential and the sampling instant
does not depend on the signal; p1d opens the input switches 1 to 5 ns later. In hold (p2) each
bottom plate flips onto its own OTA output through another bootstrapped switch. The loop drives
xp - xn to zero, so outp - outn equals the sampled vip - vin by charge conservation, plus the
OTA's offset divided by the feedback factor, with no trim.

## Results

Every figure below was printed by the `.ci/run` of 2026-12-26 on commit 213dd2b, in a clean
clone with an empty HOME on this 8-core machine, which took 18 min 12 s of wall time (114 min of
CPU) against the 30 minutes aimed at. The specification's rows (signoff/rawtrack.toml) simulate
the whole circuit with bootsw, the sampler, the core, the bias and the vcmi buffer from their
C-only extractions, merged as described under Layout, the phase drivers from their schematic and the
sequencer in Icarus. "Schematic" marks the design rows of signoff/schematic.toml, "block" a
drawn block's own configuration, "rc" the core's, whose extraction includes wiring resistance,
and "model" the real-number model. doc/datasheet.md gives every figure with its corners, the
model's parameters, the noise by phase, the offset budget and the power-down budget.

| row | limit | tt | worst, where | source | status |
|---|---|---|---|---|---|
| offset sigma, 30 fixed-seed mismatch samples | <= 0.8 mV | 0.624 mV | tt only | extracted | met |
| mean held error at zero input, vcm 0.8 to 1.0 V | within 200 uV | -6.4 uV | -7.1 uV, ff_hot, vcm 1.0 V | extracted | met |
| settling of a 1.0 V step to 0.5 mV | <= 350 ns | 157.2 ns | 168.0 ns, ss_hot | extracted | met |
| SFDR, 64 coherent samples at bin 29 | >= 66 dB | 100.1 dB | 93.0 dB, ff_hot | extracted | met |
| phase margin, differential hold loop | >= 60 deg | 77.2 deg | 76.3 deg, ss_hot | extracted | met |
| phase margin, common-mode loop | >= 60 deg | 88.1 deg | 86.6 deg, ss_cold | extracted | met |
| hold droop over 1 us, ff_hot | <= 0.5 mV | | 0.0004 mV, ff_hot | extracted | met |
| supply current, tt, 1 MS/s | <= 400 uA | 210.0 uA | tt only | extracted | met |
| power-up: output common mode within 2 mV | <= 50 us | 11.96 us | 12.96 us, ff_hot | extracted | met |
| model against transistors, 64 held samples of a slow ramp | <= 0.5 mV | 0.0049 mV | 0.0155 mV, ss_cold | model, extracted | met |
| logic bench (testbench around the model, reset test) | 0 failures | 0 | | Icarus | met |
| flow violations (routing, DRC, antenna) | 0 | 0 | | ORFS | met |
| worst setup or hold slack, slow and fast corners, 5 % derate | >= 0 ns | | 1.492 ns slow, 0.233 ns fast (hold) | ORFS | met |
| stretch: SFDR of 4096 samples on the model | >= 72 dB | 109.0 dB | 95.6 dB, ff_hot | model | met |
| stretch: sampled noise, estimate from .noise | < 120 uV | 87.2 uV | 105.5 uV, ff_hot | extracted | met |

The project's own rows, at every corner:

| row | limit | tt | worst, where | source | status |
|---|---|---|---|---|---|
| held output minus sampled input at +-0.5 V, vcm 0.8 to 1.0 V | within 0.5 mV | -0.158 to 0.151 mV | -0.189 mV, ff_hot, vcm 1.0 V | extracted | met |
| settling, SFDR, both phase margins and power-up at vcm 0.8 and 1.0 V | as their rows | | 176.0 ns; 93.2 dB; 76.2 and 85.9 deg; 12.96 us | extracted | met |
| output common mode after power-up, vcm 0.8 to 1.0 V | 0.78 to 0.82 V | 0.798 to 0.806 V | 0.810 V, ss_hot, vcm 1.0 V | extracted | met |
| output common mode at the zero bench's last ADC instant, vcm 0.8 to 1.0 V | 0.78 to 0.82 V | 0.802 to 0.809 V | 0.812 V, ss_hot, vcm 1.0 V | extracted | met |
| output common mode over 30 mismatch samples, tt | 0.78 to 0.82 V | 0.803 to 0.809 V | tt only | extracted | met |
| vcmi buffer loop phase margin, track and hold loads | >= 60 deg | 66.1 deg | 66.0 deg, ss_cold | extracted | met |
| model comparison with the gain error raised by 0.2 % | > 0.5 mV (must fail) | 0.988 mV | 0.988 mV, ss_cold | model, extracted | met |
| device stress: largest \|VGS\|, \|VGD\| or \|VDS\| in the bootstrapped switches and the sampler, share of max(1.95 V, vdd) | <= 100 % | 97.0 % | 102.6 %, ff_hot | extracted | **missed** (pending) |
| forward body bias, same devices and run, pd released while phi2 is low | <= 300 mV | 195.7 mV | 195.7 mV, tt | extracted | met; a release while phi2 is high fails it |
| reverse body bias, same devices and run, share of max(1.95 V, vdd) | <= 100 % | 94.6 % | 102.1 %, ff_hot | extracted | **missed** (pending) |
| power-down supply current, clocks running and stopped, tt | <= 1 uA | 0.011 uA | tt only | extracted | met |
| power-down supply current, every corner | <= 10 uA | 0.011 uA | 7.82 uA, ff_hot, clocks stopped | extracted | met |
| outp and outn from vcmref in power-down | <= 100 mV | 0.002 mV | 0.009 mV, ss_hot | extracted | met |
| vdd minus the iref pin in power-down | >= 0 mV | 1778 mV | 1580 mV, ss_hot | extracted | met |
| highest phase level, and preset's drop, in power-down | <= 100 mV | 0.379 mV | 0.470 mV, ff_hot | extracted | met |
| valid falling after pd rises, no clock edge | <= 5 ns | 2.83 ns | 2.85 ns, ff_hot | extracted | met |
| wake-up: output common mode within 2 mV, from pd falling, vcm 0.8 and 1.0 V, clocks running or restarted | <= 12 us | 7.95 us | 8.95 us, ff_hot | extracted | met |
| power-up on a 100 us supply ramp, rst_n released at its end: valid after the common mode has settled (margin), vcm 0.8 V | >= 0 us | | 23.02 us, ff_hot (24.02 us, ss_cold) | extracted | met |
| wake-up: valid after the common mode has settled (margin) | >= 0 us | 8.02 us | 7.02 us, ff_hot, vcm 0.8 V | extracted | met |
| wake-up: first held sample after valid, minus the +0.5 V input | within 0.5 mV | -0.158 to -0.151 mV | -0.194 mV, ff_hot, vcm 1.0 V | extracted | met |
| core systematic input offset at zero input | within 100 uV | -11.0 uV | -11.2 uV, ss_cold | rc | met |
| bootsw Ron at 0.45 and 1.25 V, the drawn switch alone | <= 500 Ohm | 164.0 Ohm | 281.9 Ohm, ss_hot | block | met |
| sampler: xp against xn and bp_p against bp_n, extracted capacitance | within 0.5 fF | 0.0025 fF | 0.0025 fF, every corner | block | met |
| vcmi buffer output resistance at 1 kHz | <= 2 kOhm | 28.1 Ohm | 78.0 Ohm, ss_hot | block | met |
| OTA saturation margin, hold point and output extremes, vcm 0.8 and 1.0 V | >= 50 mV | | 64.3 mV, ss_cold | schematic | met |
| OTA open-loop gain, centre | >= 72 dB | | 78.7 dB, ss_cold | schematic | met |
| OTA open-loop gain, outputs 0.25 V from vcmo | >= 64 dB | | 72.9 dB, ss_hot | schematic | met |
| bootstrapped switch Ron, 0.45 to 1.25 V | <= 500 Ohm | | 283.4 Ohm, ss_hot | schematic | met |
| output short and CMFB switch Ron at 0.8 V | <= 40 kOhm | | 15.7 kOhm, ss_cold | schematic | met |
| init preset switch Ron | <= 11 kOhm | | 3.09 kOhm, ss_cold | schematic | met |

bootsw, sampler, bias, core and schematic signed off in that run (SIGNOFF PASS), with the core's
area goal met, and signoff noted only the phase drivers as simulated from a schematic. rawtrack
ended SIGNOFF OPEN: 36 of its 38 rows were met, and the two missed, device_stress (tt 96.96 %,
ss_cold 92.15 %, ss_hot 87.91 %, ff_hot 102.59 %) and body_reverse (tt 94.58 %, ss_cold 85.38 %,
ss_hot 85.12 %, ff_hot 102.09 %), are the rows on signoff/pending. Both are missed at ff_hot only,
where the bound is vdd itself (doc/failures.md, items 39 to 42 and 55; the Device stress section
below says why). Each drawn block passes DRC (KLayout and Magic) and LVS. The six planted faults
were caught: a copied guard-ring line that ties the right PMOS cascode's well to the left
cascode's source fails LVS (signoff/core.toml); one Cs unit of the sampler's column typed on the
wrong half fails LVS with five units against three (signoff/sampler.toml); a vbcm replica sink
drawn as a whole sink half moves the output common mode out of output_cm_hold (1.319 V at
ss_cold); a top-plate switch sized 10 um wide instead of 1 um moves the held output at zero input
(the model's offset) out of held_error (-1207 uV at ff_hot); a preset count one period long fails
the logic bench; and the switch that grounds iref in power-down left out of the bias draws
179.7 uA at ss_cold in power-down and fails idd_pd (the last four in signoff/rawtrack.toml, each
patching the block's schematic and layout alike). The offset budget, term by term from the op
bench at tt on the schematic, is 0.415 mV for the pair, 0.326 mV for the sinks, 0.239 mV for the
sources and an estimated 0.109 mV for the current-factor terms (the kit models none, so 1 %·um is
assumed), 0.590 mV in all; the 30 fixed-seed samples give 0.624 mV, and 300 samples from
`make montecarlo` on commit 213dd2b, outside CI, give 0.583 mV (doc/datasheet.md, Offset
budget). doc/demo.png shows the
sfdr bench's run at tt from that CI run, plotted as `make demo` plots its own: the held samples
follow the input.

Outside CI, `make crossings` runs each block's shortest bench at five crossings of the
specification's ranges. It has not been run with the blocks drawn; its figures from the
circuits with only the core drawn are in doc/failures.md (Crossings).

## Commands

```
make demo       # the whole S/H at tt on a 1.0 Vpp sine: build/demo.png, input against held output, with its SFDR
make check      # the test command: netlists, layout and extraction from source, unit tests, `signoff run` on each configuration in signoff/
make layout     # the drawn blocks, build/layout/CELL.gds
make extract    # their C-only extractions with the fingers merged, build/extracted/CELL_merged.spice
make model      # the model alone at its typical parameters: build/model_spectrum.png, 4096 held samples
make logic      # the sequencer's testbench around the model and its reset test, in Icarus
make flow       # the sequencer through the stock ORFS flow, build/flow
make leakage    # the routed sequencer's leakage from the kit's Liberty, after make flow
make pd_budget  # the power-down supply current block by block at tt and ff_hot, outside CI
make plots      # the datasheet's plots, from the run folders that `make check` leaves
make montecarlo # the offset bench over 300 fixed-seed mismatch samples at tt, outside CI
make crossings  # each block's shortest bench at the crossing corners, outside CI
```

Both set themselves up on a fresh machine (a Python venv with numpy and matplotlib in build/),
and .ci/run installs its apt packages and calls `make check`. They need the tools of this
machine on PATH: ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD
with the ORFS flow under $FLOW_HOME, the SKY130 kit under $PDK_ROOT, and
`signoff`, the project's sign-off tool. signoff judges every row of signoff/rawtrack.toml (which
includes the locked limits in signoff/rawtrack.limits.toml), of each drawn block's own
configuration (core.toml, bootsw.toml, sampler.toml, bias.toml) and of signoff/schematic.toml at
the corners tt, ss_cold, ss_hot and ff_hot, and its last line is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, which `make check` prints at the end.

## Blocks and start-up

| block | source | ports |
|---|---|---|
| rawtrack | netlist/rawtrack.spice (hand-written) | vip vin outp outn phi1 phi2 rst_n pd iref vcmref valid vdd vss |
| bootsw (x4) | xschem/bootsw.sch; layout/bootsw.tcl | in out en en_b vdd vss |
| sampler | xschem/sampler.sch; layout/sampler.tcl | bp_p bp_n xp xn outp outn vcmi p1e p1e_b p1 p1_b vdd vss |
| core = ota + cmfb | xschem/core.sch, ota.sch, cmfb.sch; layout/core.tcl | inp inn outp outn cmfb cmfb_in vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd vss |
| bias | xschem/bias.sch; layout/bias.tcl | iref vbp vbpc vbn vbnc vbcm vcmi vdd vss pd |
| vcmibuf | xschem/vcmibuf.sch; layout/bias.tcl | iref vbp vcmi cs cs_in vdd vss pd |
| phases | xschem/phases.sch | phi1 phi2 run init rst_n p1e p1e_b p1d p1d_b p1 p1_b p2 p2_b preset vdd vss pd |
| seq | rtl/seq.sv (synthesised by flow/) | clk (phi2) rst_n pd run init valid |
| model | model/rawtrack_sh.sv | real vip vin, phi1 phi2 pd, real outp outn |

The output common mode is set by `vcmref`, the ADC's own 0.8 V common-mode reference, driven
through 1 kOhm in every bench. It feeds only the CMFB's reference capacitors and the init preset,
so it takes switched-capacitor charge and no DC current in hold. The CMFB's other reference,
vbcm, comes from a quarter-scale replica of one OTA half in sampling, so vbcm is the level that
balances the OTA with its outputs at 0.8 V and the init preset lands where the loop settles.

The start-up sequence comes from seq (rtl/seq.sv), whose flops all run on the falling edge of
phi2, so run, init and valid only change in the 25 ns gap before phi1 rises. rst_n is asserted
asynchronously and released through a two-flop synchroniser, and any illegal state goes back to
reset. After the release, init holds the CMFB preset (outputs shorted, Cc charged to vcmref -
vbcm) for four periods, run then starts sampling, and valid rises 28 periods later. That is more
than twice the worst power-up figure measured with the sequencer in (12.96 us from the supply at
ff_hot, vcm 0.8 V), so valid is safe even when rst_n is released as soon as the supply is up.
rst_n must be held low until vdd is within its range (the chip's power-on reset), because seq
counts from the release and would otherwise raise valid before a slowly ramping supply is up.
In the whole-circuit benches seq runs in Icarus inside ngspice through d_cosim (`make netlist` compiles it), and the phase drivers gate run with
rst_n and with init, so an unknown from the logic never reaches a switch while rst_n is low.
While rst_n is low they keep the outputs shorted and p2 low but still open the input switches
once a period, so the switches' boost capacitors are charged before the first sample. From a
release of rst_n or pd until run starts, the input switches stay closed together with the
top-plate switches, so no sampling-capacitor plate floats while vcmi and the OTA restart (a
floating bottom plate was pumped above vdd in a wake-up; doc/failures.md, item 55). The first
sample is taken 7 us after the benches release rst_n. The core's cmfb and cmfb_in pins are
joined in the assembly and kept apart in the cell so that the loop bench can open the
common-mode loop, and so are the vcmi buffer's cs and cs_in, for the vcmi bench.

The hold load is a 2 pF differential capacitor across the outputs in the sampler (two crossed
1 pF MIM units, outside the drawn core). The output short clears it in sampling, and in hold it
lowers the OTA's noise bandwidth, which the settling margin pays for.

Each leaf cell is drawn in xschem as its circuit, wired, with the reason for each size beside
its device, and the schematic is the source: edit it in xschem, and `make netlist` writes the
simulated netlists from it. Net labels join only the clocks, bias lines and supplies; every other
node is a wire, named once on the wire where a bench or the layout refers to it. The drawings
replaced device lists that a script typed out as unwired grids, and doc/schematics.md records how
each redrawn cell was compared with the netlist it replaced.

## Power-down and wake-up

pd is active high and asynchronous to the clocks, which may stop while it is high and restart at
any time. Release pd while phi2 is low. A release while phi2 is high fails the forward body bias
row (see Device stress). pd acts at once and needs no clock:

- In the bias cell an inverter makes en = not pd. pd grounds the iref net itself, so the bench's
  10 uA goes straight to vss and every mirror on that net is off, and pulls vbp and vbpc to vdd
  and vbnc and vbcm to vss, which turns off the OTA, the CMFB and the vbcm replica without a
  device in the drawn core. A series pfet at the top of the vcmi buffer's divider opens it, and
  the follower's gate and vcmi are held at vss.
- In the phase drivers pd opens the run latch with run forced low and forces p1, p1e, p1d and p2
  off, whether or not the clocks run. preset turns on, so outp and outn rest at vcmref through the
  existing preset switches and cmfb at vbcm. No device was added on outp, outn, xp or xn.
- seq clears its state as rst_n does, so valid falls within a gate delay. The bootstrapped
  switches rest in their off state, boost capacitors charged to vdd and gates low.

When pd falls, en rises with it and the bias restarts while the synchroniser releases seq on
the next two falling edges of phi2. A release is a wake if valid had risen since rst_n was last
asserted: init then presets the CMFB for two periods, run starts, and valid rises twelve periods
later. Any other release, including a power-up with pd high, takes the power-up counts (four and
28). The wake budget at ff_hot, the slowest corner, from pd falling (the wake bench in the CI run
on 213dd2b, vcm 0.8 V, clocks stopped in power-down):

| period after pd falls | what happens | output common mode at the ADC instant |
|---|---|---|
| 1 | bias restarts; synchroniser, first flop | 0.809 V (preset on, the OTA restarting) |
| 2 | synchroniser, second flop; seq released at its end | 0.791 V |
| 3, 4 | init (CMFB preset), outputs shorted, input and top-plate switches closed | 0.801, 0.801 V |
| 5 to 9 | run; the CMFB brings the common mode in | 0.815 to 0.796 V (vcm 0.8 V) |
| 9 | within 2 mV of its final value, 8.95 us after pd falls | |
| 16 | valid rises, 15.98 us after pd falls | |

The wake count is more than twice the worst settling after run starts (five periods), and
doc/wake_cm.png shows the common mode at each corner. The power-down current is 0.011 uA at tt
and 7.82 uA at ff_hot in the transistor run (CI on 213dd2b, clocks stopped), plus the sequencer's leakage from its Liberty
(0.24 nA at tt, 0.59 uA at ff, 100 C, 1.95 V, from `make leakage` on the routed netlist of
commit b4199df, outside CI); doc/datasheet.md gives the budget block by block.

## Device stress

The bootstrapped nodes reach vin + vdd, about 3.2 V at ff_hot with the input at 1.25 V. The kit
documents its 1.8 V MOS models as valid for |VDS| and |VGS| up to 1.95 V and VBS from +0.3 to
-1.95 V (SkyWater PDK documentation, Device Details, 1.8V NMOS FET), and the supply reaches
1.98 V, so the bound at a corner is the larger of 1.95 V and its vdd. The stress bench
(benches/stress.sp) saves every terminal of every MOS in the four bootstrapped switches and the
sampler over a full-scale input at vin_cm 1.0 V, a power-down entry in sampling and a wake-up,
and benches/stress.py reads the device list from the netlists and prints the largest |VGS|,
|VGD| or |VDS| against that bound, and the body bias. bootsw holds mid, the source of the cascode
XM9 on the boosted gate, at vdd with a pfet gated by en_b; M8 turns off behind 20 kOhm at turn-on
so that M6 holds pgate while M8's channel charge leaves; and a dummy on mid takes back the mid
pfet's charge at turn-off. From a release of rst_n or pd until run starts the input and
top-plate switches are held closed together, so no plate floats while vcmi and the OTA restart
(a floating bottom plate was pumped above vdd in the wake-up; doc/failures.md, items 42, 47, 54
and 55). The rows are met at tt, ss_cold and ss_hot. These figures hold for pd released while
phi2 is low. A release while phi2 is high fails the forward body bias row: p2 rises with phi2_en
before the released state raises p1d, so the input and flip switches conduct together for a
moment, the input switches' boost capacitors lose charge, and at their first turn-off M4's drain
junction is forward biased (doc/failures.md, item 59). At ff_hot the bound is vdd itself, which
the switch holds across M2, M5 and M7 by design, and the phase drivers' own edges overshoot vdd by
30 to 70 mV; both rows stay open there in signoff/pending with their figures after three
recorded attempts (items 39 to 42).

## Layout

Every analog block but the phase drivers is drawn by a short Magic script in layout/ that
places the kit's own device generators in tiers and wires them with straight metal2 tracks and
metal3 columns, with no router; layout/bias.tcl draws the bias and the vcmi buffer as two cells
from one drawing and two sets of tables. `make layout` runs the four scripts, each in a folder of
its own under build/layout, and `make picture` draws doc/CELL_layout.png from each
GDS. Each block has its own configuration in signoff/ (DRC in KLayout and Magic, LVS, extraction
and one row on the block alone at tt, ss_cold, ss_hot and ff_hot). The areas below are
signoff's figures in the CI run on 213dd2b.

| block | script | area | matching | own row |
|---|---|---|---|---|
| core (OTA and CMFB) | layout/core.tcl | 27,143 um2 | pair in a common-centroid array with dummies, its n-well on the common source; sinks, sources and NMOS cascodes common-centroid with dummies | systematic offset with wiring resistance and the area goal, signoff/core.toml |
| bootsw (one cell for all four) | layout/bootsw.tcl | 1,750 um2 | boost capacitor beside the switch; the boosted gate on the far side of the channel from in and out | Ron at 0.45 and 1.25 V, signoff/bootsw.toml |
| sampler | layout/sampler.tcl | 14,534 um2 | Cs units in one common-centroid column with a dummy ring; top and bottom plates on lanes shielded by the grounded dummies; switches mirrored; hold-load units crossed | xp against xn and bp_p against bp_n, signoff/sampler.toml |
| bias | layout/bias.tcl | 15,176 um2 | vbp sources on one centroid with dummies; sinks symmetric about the iref diode with dummies; the vbcm replica's pair beside its tail | with vcmibuf, signoff/bias.toml |
| vcmibuf | layout/bias.tcl | 8,681 um2 | error pair common-centroid with dummies; replica diode beside its source; the divider's nine segments side by side with a dummy at each end | vcmi output resistance, signoff/bias.toml |

The core's tiers stand in three rows: the sinks at the bottom, the pair beside the output stack
(capacitors, CMFB switches, NMOS and PMOS cascodes) in the middle, and the sources on top. The
pair is a common-centroid array of four tiers of four units (ABBA over BAAB) with a dummy at
every tier end and its n-well on the common source. The sources and the NMOS cascodes stand in
two common-centroid tiers each and the sinks in one mirrored row, all with dummies. Rings of one
net in a stack share their edge, source and drain tracks run over the fingers where the fingers
are wide enough, and a track runs only from its devices to the lanes beside its stack. The input
lanes keep next to the pair and the output lanes next to their own stack, and the inputs and
folding nodes swap tracks every other pair tier, so inp and inn carry equal capacitance (235.04
and 235.30 fF in the C-only extraction of `make extract` on 213dd2b's core, outside CI) and
that extraction shows no coupling from an output to either input. Straps that
carry current are wide: 2 um for the supply, the tail and the folding nodes over the sinks, and
5 um for vss over the sinks, whose wiring resistance otherwise moved the offset (doc/failures.md,
item 57). The core was first drawn with its tiers in one column at 76,816 um2; it now takes
195.6 by 138.8 um.

The sampler's eight Cs units stand in one column, A B B A B A A B from the top (A on xp and
bp_p, B on xn and bp_n), so both halves share one centroid. A B unit is an A unit turned 180
degrees about the column centre with its wiring, so both halves see the same parasitics: a true
mirror can't map one half of a common-centroid array onto the other, since each xp wire that
crossed the axis would meet its own image there. The ring of dummies is 4 um deep, enough to
give every outer unit the neighbours that the inner ones have, with both plates on vss. Its
metal4 forms one grounded ring, the top plates run on metal5 lanes over it and the bottom plates
on metal2 lanes under it, so a grounded plate lies between every top-plate wire and every
bottom-plate wire. The sampler's own row in the CI run on 213dd2b shows xp and xn within
0.003 fF of each other, and so are bp_p and bp_n.

The bias and the vcmi buffer keep every mirror finger exactly as wide as in the schematic (the
iref diode 18.67 um, the sinks 14 um, the sources 10 and 15 um), because the kit's models move
a copy with its finger width: the first cut's 4.67 um units raised the OTA's sink current by
5.7 % (doc/failures.md, item 48). Single-finger devices can't share a centroid, so the sinks stand
symmetric about the iref diode between dummies, and the vbp sources, with three or two fingers,
share one centroid.

![core](doc/core_layout.png)
![sampler](doc/sampler_layout.png) ![bootsw](doc/bootsw_layout.png)
![bias](doc/bias_layout.png) ![vcmibuf](doc/vcmibuf_layout.png)

The whole-circuit rows simulate each block's C-only extraction, and only the phase drivers from
their schematic. Magic extracts every finger as a transistor of its own, 771 in all, and
`make extract` merges the parallel fingers into one instance each (layout/merge_fingers.py, m
and the kit's mult set to the finger count), which keeps every capacitance and the kit's
mismatch scaling and makes the whole-circuit transients about three times faster (measured
on the first drawn core). The core's own
configuration extracts it with wiring resistance for its offset row. Two effects of the
extraction flow are known and kept (doc/failures.md): Magic writes the drawn transistors
without the schematic's nrd and nrs (the kit's 0.29/W of diffusion resistance), which matters
only for the narrow switches; and Magic counts metal4 over metal3 across each MIM unit as well
as the MIM itself, which adds 262.5 fF (4.4 %) to each side's Cs and 94.6 fF to the hold load,
the same on both sides (the sampler's extraction by `make extract` on 53fb1cf, outside CI; the
sampler has not changed since).

## Model

model/rawtrack_sh.sv is a real-number model of the hold path for records too long for the
transistors. While phi1 is high the sampled value follows vip - vin through a first-order lag and
the outputs are shorted at 0.8 V; when phi1 falls the sample freezes and the outputs take a
pedestal. In hold the flip shares charge onto the outputs at once, and the OTA then slews and
settles with one time constant towards the held transfer

    vod = (1 + gain_error) x + a2 x^2 + a3 x^3 + offset + droop (t - t_hold)

where x is the sampled differential input. The `model` command bench (benches/model.py) takes
every parameter from short transistor runs at the corner under test, never from a static sweep:
gain error, a2 and a3 from the harmonics (with their phase) of a slow 16-sample sine, offset and
pedestal from a zero-input run, slew, charge sharing, tau and droop from two stretched holds after
full-scale steps. It then runs a slow full-scale ramp of 64 held samples on both and prints the
largest difference (ramp_err_mv, at most 0.5 mV at each corner), the same comparison with the
gain error raised by 0.2 % (ramp_err_perturbed_mv, which must exceed 0.5 mV, so the comparison is
shown to fail on a wrong model), and the SFDR of 4096 coherent model samples at bin 1857.

## Sequencer logic and flow

`make logic` runs the logic bench in Icarus: a self-checking testbench around the model, with a
copy of the phase drivers' run latch gating its phases, checks the init and valid counts, that
run and init change only in the gap after phi2 falls and are never high together, and that held
samples match the input within 1 mV once valid is high, including after a wake. While pd is high
it checks that valid is low and that the model's outputs rest at 0.8 V. A reset test asserts and
releases rst_n and pd with the clock stopped, at -2, 0 and +2 ns around a phi2 falling edge, in
either order, and in every state of a power-up and of a wake, and sends the state to an illegal
code. It checks both sets of counts and fails on any unknown output. `make flow` routes seq
through the kit's stock ORFS flow on sky130hd (flow/run.sh, about a minute) with the slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 5 % derate and rst_n and pd into the
synchroniser as the only false paths. run, init and valid are timed against phi1 rising 25 ns
after phi2 falls. It prints the routing, DRC and antenna violations and the worst setup or hold
slack at each corner.

seq tells a wake from a power-up by one flag, which rises with valid and is cleared only by
rst_n or an illegal state. A release of pd with the flag set is a wake. init then holds the
preset for two periods (WAKE_INIT_PERIODS) and valid rises twelve periods after run
(WAKE_SETTLE_PERIODS). Every other release takes the power-up counts. A power-up with pd high
therefore waits the full 28 periods whether pd is released before or after rst_n, because seq
cannot tell how long the supply has been up. The wake count is set from the wake bench's worst
figure (8.95 us from pd falling at ff_hot, five periods after run starts), with a margin of more
than two.

`make leakage` sums the routed sequencer's leakage from the kit's Liberty at tt and at ff, 100 C,
1.95 V, the nearest file to ff_hot (the kit has none at 125 C).

| Liberty | cells | leakage | current |
|---|---|---|---|
| tt_025C_1v80 | 89 | 0.43 nW | 0.24 nA |
| ff_100C_1v95 | 89 | 1148 nW | 0.59 uA |

## Repository

| folder | contents |
|---|---|
| xschem/ | the drawn leaf schematics and their symbols |
| netlist/ | the hand-written assembly |
| rtl/ | seq.sv, the sequencer |
| model/ | rawtrack_sh.sv, the real-number model, and its Icarus testbench |
| flow/ | the ORFS configuration, constraints and script that route seq |
| layout/ | the drawing scripts (core.tcl, bootsw.tcl, sampler.tcl, and bias.tcl for the bias and the vcmi buffer), the extraction's configuration, the finger merge, the picture script |
| benches/ | one ngspice deck or command bench a row, their post scripts and shared stimulus; logic/ (the sequencer's testbenches); crossings/ |
| signoff/ | rawtrack.toml (benches, cells, the project's own rows), the drawn blocks' own configurations, schematic.toml, the locked limits, pending |
| tests/ | unit tests of the measurement, model-fitting, logic-runner and flow-report scripts; cases/, their inputs; faults/, the planted faults |
| doc/ | datasheet.md, design_review.rst (review findings and their tests), failures.md, schematics.md (the redrawn cells against the netlists they replaced), plots |
