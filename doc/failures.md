# Design failures

Each failure met while designing, with its cause and the fix. Figures name the deck and corner
that showed them.

## OTA and CMFB

1. **A 2,000 um wide pair device found no model bin.** The kit bins pfet_01v8 by total width up
   to about 1,010 um, so W 2000 um at L 0.5 um failed without the kit's `hsa` binning. Fix: each
   pair side is two 1,000 um halves, and the runs use the kit's own `ngbehavior=hsa`.
2. **vbpc went below ground at ss_cold** (-0.06 V with the PMOS cascodes' n-wells on vdd).
   Fix: each PMOS cascode sits in its own n-well tied to its source, which lifts vbpc to
   +0.03 V. It is still near 0 V, and the bias block has to reach it.
3. **OTA gain at ss_hot was 72.0 dB** at the centre with 1 um NMOS cascodes, against 72 dB.
   Fix: L = 2 um cascodes give 73.2 dB, at 3 degrees of phase margin at ss_cold. Longer sinks
   (L 10 um) added only 0.26 dB and halved the CM bandwidth, so they were not kept.
4. **The held output common mode sat 6 to 12 mV above vcmo**, from the p2 switches' charge on
   the refresh capacitors. Fix: half-size dummy switches on p2_b at each Cr plate; the error is
   now 5 mV or less.
5. **A plain 1 TOhm across Cc did not set the CMFB node's DC point at 125 C**, because the off
   lvt switches leak more than that. Fix: the loop bench corrects the DC level of each floating
   node until the operating point equals the hold transient's (benches/loop.py).

## Bootstrapped switch and sampler

6. **At ff_hot the boosted gate drooped 0.1 V within the 480 ns on-time** at high inputs, so Ron
   varied by 11 %. Hot subthreshold leakage through the discharge stack and the precharge pfet
   was the cause. Fix: L = 0.5 um for the discharge device and the precharge pfet; the gate now
   falls 28 mV over the on-time and Ron varies 6.4 % at ff_hot.
7. **After that fix the discharge cascode's midpoint crept up to 2.04 V while on**, because the
   lower device now leaked less than the cascode, which put 2.04 V across it. Fix: a small nfet
   gated by en (XM11) holds the midpoint near vdd while on; the worst voltage on it is 1.98 V.
8. **A first tracking bench with an unlimited ideal amplifier railed** once p1 opened and pulled
   the top plates below ground at the flip, where the top-plate switches turned on and lost
   charge. Fix: a current-limited bench transconductor. The real OTA's top-plate dip at the flip
   is what the whole-circuit benches now show.

## Bias and the assembly

9. **The CMFB preset pulled vcmo from 0.80 V to 1.155 V** in the first whole-circuit step run
   at tt. While init is high the CMFB's init switches tie the OTA outputs to vcmo, and the OTA's
   small common-mode current imbalance flowed into the 220 kOhm divider. Cc was preset wrong, the
   output common mode sat at 1.1 to 1.3 V for the next periods, and settling (363 to 540 ns) and
   the held error (-8 mV) failed. Fix: vcmo is buffered, and the bias lines are decoupled against
   the refresh capacitors' charge at each p2 edge. Settling is now 47 to 51 ns at tt.
10. **The buffer's first output stage could only sink its 12 uA bias** and left vcmo at 0.92 V
    after init at ss_hot. A switching clamp added for it oscillated under a sustained push, and the
    power-up run then stopped with "timestep too small" at tt (vcm 1.0 V) and crawled at ss_cold.
    The clamp was not the cause of the stop: with vdd at 0 nothing in the bias cell took iref, so
    the bench's 10 uA charged iref, vbn and vbcm to about 930 V, which fell to 0.7 V at once when
    the cascode replica turned on at 1.6 us. Fix: a small diode-connected nfet (XM40) carries iref
    while the cascode is off and is off at bias; the clamp was replaced by a linear class-AB sink
    that follows a 1/8 copy of the output PMOS. Power-up now settles in 5 to 29 us.
11. **The loop bench's operating point came out in the sampling state**: the phase drivers'
    latches have no defined DC state, and a .nodeset on their outputs did not hold. Fix: the
    transient runs the phase drivers, and the small-signal decks hold the switch controls at the
    phase's levels.
12. **The loop bench could not match cmfb to the transient in track at ss_cold** (1.4 mV off,
    the outputs 12 mV off): the common-mode loop pins cmfb at the value that balances the OTA's
    currents, so its DC level steers the output common mode instead. Fix: that level is now set
    to put the outputs on their transient value, with a secant step.
13. **The gain bench's DC sweep took over 4 minutes at ff_hot**: with the kit's `hsa` binning
    every point of the 6,001-point sweep needed gmin stepping, triggered by the bench's model of
    the CMFB reading vbcm, an RC copy of the iref node. Fix in the bench: the sweep covers only
    the linear range (+-0.6 mV in 2 uV steps), and each corner takes about 30 s.

## Re-centring at the 0.8 V output common mode

14. **The held output common mode followed the supply** (0.720 V at ss_cold and ss_hot, 0.872 V
    at ff_hot, powerup bench), because vcmo was 4/9 vdd. Fix: the `vcmref` input, the ADC's own
    0.8 V reference, feeds the CMFB's reference capacitors and the init preset.
15. **The first re-centring run found a false operating point in op and gain at ss_hot and
    ff_hot**: no current in the bias and vbn at -0.5 V. The direct Newton step accepted it, and
    `reset` drops a `.control` `option noopiter`. Fix: `.options noopiter` in the netlist of both
    decks, and the gain sweep narrowed to +-0.35 mV (with +-0.6 mV the first point railed and
    read 44.8 dB at ss_hot).
16. **The op bench summed only two pair units** after the pair was split into four a side, and
    read Cp 1.9 pF and beta 0.76 at tt. Fix: all four units are listed.
17. **The first sink-margin step overshot**: with the replica triode XM12 at W 2.4 the sinks had
    0.16 V of margin and the NMOS cascode only 29 mV at ss_hot with outn at 0.55 V. Fix: W 3.2.
18. **The held gain error at ff_hot was +-0.30 to +-0.32 mV** against the 0.25 mV the schematic
    may use (step bench, ff_hot, vcm 0.8 to 1.0 V). XM8 of the flip switch (pfet, L 0.15) leaked
    27 to 68 nA from vdd into each output, about 80 nS of load, which cut the OTA's in-circuit
    gain from about 10k to 3.9k. Fix: XM8 at L 0.5; the step bench then reads +-0.14 mV there.

## Bias and common mode

19. **The output common mode was still settling in the short benches** (zero bench at 3.955 us:
    0.815 to 0.857 V at tt, ss_hot and ff_hot). The first clock edges from the DC point pushed the
    bias lines by up to 55 mV, which recovered over microseconds through 74 pF of decoupling and
    the 286 kOhm vbn RC. Init also preset cmfb to vbn, 2 to 5 mV off the balancing level, and on
    release the sinks' 4.7 pF of gate turned that into a 30 to 120 mV kick at the outputs. Fix:
    the decoupling goes, vbn's resistor is 30 kOhm with no capacitor, and vbcm comes from a
    replica of one OTA half in sampling, so the preset lands where the CMFB settles.
20. **A 1/8 scale vbcm replica was too weak**: with 3.75 uA it was still short of its level when
    init ended at ff_hot, a 60 mV kick. Fix: quarter scale.
21. **The vcmi loop had 56.7 degrees in track at tt** (vcmi bench), crossing unity at 7 MHz
    against the follower's pole with 18 pF on vcmi. Fix: a longer error pair (W 5, L 4) and
    1.8 pF of compensation, at least 69 degrees at every corner.
22. **output_cm had little margin at ff_hot**: 0.7866 V at vcm 0.8 V (powerup bench) from about
    1 fC a period of switch charge left on a 0.1 pF refresh capacitor. Fix: Cr = Cc, 0.7965 V.
23. **switch.sp could not instantiate cmfb** (`unknown subckt cmfb`): signoff includes only the
    listed cells. Fix: the bench instantiates the core.

## Drawn core

24. **Ideal capacitors in the schematic failed LVS.** The estimated wire loads (Cw*) left the OTA
    and the CMFB once the core was drawn.
25. **Magic DRC LU.2 and LU.3**: diffusion more than 15 um from a tap with one ring around several
    tiers, and again when the sources grew to 20 um fingers. Fix: one ring a tier, and the
    sources in two common-centroid tiers of 10 um fingers.
26. **Magic DRC capm.11**: MIM under 1.34 um from unrelated metal3. Fix: a 2.5 um gap.
27. **LVS found 278 nets against 28**: tail was in both channels of a pair tier and one track
    overwrote the other. Fix: tracks are kept per channel.
28. **core_offset read 76 mV at tt with rc** (22.9 uV with c): the bench's ideal CMFB tie let the
    operating point latch through the init switch. Fix: the CMFB output hangs on 1 GOhm.
29. **16 to 18.6 Ohm of wiring from vss to the sinks** with 1 um straps moved the core's offset to
    -27 uV. Fix: 2 um supply and tail straps, -15 uV.
30. **held_error at tt, vcm 1.0 V read -145 uV on the C-extracted core** (schematic 0 uV): inp
    carried 13.6 fF more than inn, because its gate track sat beside tail in every pair tier.
    Fix: the input and folding tracks swap sides every other tier, 0.2 fF apart, -20 uV.
31. **The rc-extracted core stalls the whole-circuit transients**: signoff's resistance
    extraction (simplify off, threshold 0) gives 21,550 resistors, 18,300 of them meshing the
    pair's n-wells and the substrate, and the zero bench at tt had not finished after 15 CPU
    minutes (29 s with "c"). Kept: the whole-circuit rows take "c", and the core's own rc
    configuration carries the strap resistance (tool: row core_rc in signoff/pending).

32. **The stretch noise row missed 120 uV** at tt (130.1 uV), ss_hot (146.6 uV) and ff_hot
    (153.9 uV); the hold-phase OTA noise (106 to 148 uV) dominated, while settling used under 100 ns
    of the 350 ns. Fix (C5, first attempt): a 2 pF differential hold load across the outputs in the
    sampler, two crossed 1 pF MIM units outside the drawn core, which the output short clears in
    sampling. `signoff sim signoff/rawtrack.toml noise` then printed 89.4 uV at tt, 73.8 at ss_cold,
    97.1 at ss_hot and 108.5 at ff_hot; settling went to 151.8 ns (ff_hot, vcm 0.8 V) and the
    differential phase margin at ss_hot, vcm 1.0 V, from 64.5 to 75.8 deg. One unit of 0.5 pF a side
    gave 124.5 uV at ff_hot and was not kept.

33. **The sequencer's XSPICE devices slowed every whole-circuit transient**: with any XSPICE
    device in the deck ngspice cuts trtol from 7 to 1, and the sfdr bench took 60 % more time
    points (430 against 282 a period) and moved its figures. Fix: `set xtrtol=7` in the spice init
    of signoff/rawtrack.toml and in the model bench's decks, which keeps the analog accuracy of
    before; the tt figures of zero, step, sfdr, idd and model then equal those without the logic.
34. **Icarus 13 reads `$isunknown` of a concatenation as 1** even when every bit is known. The
    logic testbenches test the reduction XOR of a vector for unknown bits instead, and the model
    tests phi1 and phi2 one at a time; `make model` prints the same 107.4 dB.

35. **The model bench failed in a clean clone under /tmp/ci7.V0lU** (tt: "the held sine is 79
    deg behind its input"; ss_cold: ngspice hung at start-up): ngspice lowers the case of every
    string in a netlist, d_cosim's file name too, so the written-out path to the compiled
    sequencer did not exist, the sequencer never ran, and in one run the Icarus shim's start-up
    handshake then waited for ever. Fix: the model bench links the compiled sequencer into its
    run folder as seq.vvp and names only that, and fails on ngspice's "unable to open". The model
    bench at ss_cold from a copy under /tmp/Case7 then printed ramp_err_mv 0.0101.

36. **`make montecarlo` (300 samples at tt, commit 7c92edd) gave an offset sigma of 0.849 mV**,
    over the 0.8 mV limit, because of one sample: seed 41 held -31.0 mV in its first hold after run
    started and 0.13 mV in the next two (holds 2 and 3 over the 300 samples: sigma 0.611 mV). Its
    DC operating point had left the input switches' boost capacitors at 0.64 V, and the phase
    drivers held p1d high through reset and init, so those capacitors were first recharged only
    after the first sample: the input switches took it with 0.1 to 0.4 V of gate drive and the
    bottom plates were 31 mV apart. From a real supply ramp the capacitors start empty, so the
    first sample after every power-up had the same fault (the power-up bench's first hold at
    ss_cold dipped the output common mode to 0.64 V). Fix: p1d's request is its own gate, phi1
    and not p2 whether or not run, so the input switches open in every period of reset and init
    and refresh their boost capacitors, while p1 and p1e stay high and p2 low as before. The
    offset bench over samples 1 to 41 then held seed 41 at 0.13 mV in every hold (sigma 0.603 mV
    for holds 1, 2 and 3 alike), and power-up at ss_cold, vcm 1.0 V, went from 13.96 to 11.96 us.
    `make montecarlo` on the mended circuit (commit f216392): 0.602 mV over 300 samples, every
    sample within -1.64 to 1.87 mV.

37. **The model bench failed at ss_cold in the CI run on a5d0d87** with "File exists": its two
    decks that run at once each made the run folder's link to the compiled sequencer when they
    found none. Fix: each tries to make it and accepts one that is already there if it leads to
    the same file.

## Slow tail of the step

38. **The 1.0 V step settles with a slow tail at ss_hot** (design review D4): at vcm 0.9 V the
    held output is still 84 uV from its final value 200 ns into hold, 40 uV at 250 ns and 21 uV
    at 300 ns, decaying with a time constant of 70 to 75 ns, after the main settling (0.48 mV at
    150 ns). The differential loop is not its source. Its loop gain from the loop bench at the
    same corner (ss_hot, vcm 0.9 V) falls at 20.0 dB a decade with no kink from 20 kHz to 5 MHz
    (the unity-gain frequency is 5.5 MHz), so neither the folding node nor the hold load adds a
    pole-zero doublet there. The step bench, rerun with the outputs and the CMFB node saved,
    shows the source to be the common-mode loop. Slewing pulls the output common mode 50 mV down
    at 20 ns into hold, it overshoots to +35 mV at 100 ns and then decays with a time constant of
    about 80 ns (23, 13, 6.9 and 3.8 mV at 150, 200, 250 and 300 ns), which is the common-mode
    loop's unity-gain frequency of 1.7 MHz (loop bench, same corner) closing its loop. With the
    outputs at 1.05 and 0.55 V the two halves have different output conductances, so the
    common-mode error reaches the differential output at about 5.8 uV a mV (-45 dB), and the
    ratio of the two tails stays at 5.5 to 5.9 uV a mV from 200 to 300 ns. The OTA inputs show
    the same tail (28 uV at 250 ns). A faster common-mode loop would shorten it, but the CMFB
    is sized so that its unity-gain frequency stays at or below the differential loop's, and the
    change would be in the drawn core. At 40 uV the tail costs nothing against the 0.5 mV
    settling band, so the circuit is unchanged. Runs: step and loop benches at ss_hot, vcm 0.9 V,
    on commit 373bf7e (extracted core), with outp, outn and cmfb saved in a copy of the step
    deck.

## Device stress

The stress bench (benches/stress.sp, benches/stress.py) saves every terminal of every MOS in the
four bootstrapped switches and the sampler over full-scale inputs at vin_cm 1.0 V and prints the
largest |VGS|, |VGD| or |VDS| against the larger of 1.95 V and vdd. Figures below are from
`signoff sim signoff/rawtrack.toml stress --corner C` on the schematic cells.

39. **XM9 of bootsw saw 2.026 V across drain and source at ss_cold** on the circuit as it stood
    (design review D2 measured 2.02 V), at the turn-off edge; its steady value with the input at
    1.25 V was 1.754 V. The nfet follower XM11 left mid at vdd - VT, so XM9 stood off vin + VT.
    The first figures were 107.0 % (tt), 103.9 % (ss_cold), 97.6 % (ss_hot) and 111.4 % (ff_hot).
    First attempt: mid held at vdd by a pfet gated by en_b (XM11 now a pfet, W 1). XM9's worst
    fell to 1.917 V at ss_cold, but the row stayed at 107.5, 101.3, 97.9 and 111.7 %, now set by
    M5 and M7: as en rises, pgate jumps 0.1 to 0.35 V above vdd while the switch gate is still at
    0 V. Variants of this attempt that failed and were dropped: a 20 fF MIM on mid (it took boost
    charge through XM9 at turn-on, and the bottom plate went to -0.42 V, 121 % at ff_hot); XM8 at
    W 0.42, L 0.15 (bottom-plate undershoot at turn-on, 114 %); XM11 at W 0.42 (112 %). With the
    default trapezoidal rule the phase lines rang 0.1 V above the supply at their edges, so the
    bench integrates by Gear.
40. **Second attempt: a dummy pfet on pgate gated by en_b**, to take back XM8's channel charge.
    At W 0.5, 1 and 1.5 um (L 0.5) ff_hot read 107.7, 106.1 and 106.2 % and tt 102.3, 101.2 and
    100.9 %. The dummy only conducts once en_b is well down, while XM8's channel couples en into
    pgate from the start of the edge, so the kick was cut by half at best.
41. **Third attempt, kept: XM8's gate through 20 kOhm** (R8, res_high_po, with XM14 pulling it
    down at once at turn-off) so that XM8 turns off only after XM6 holds pgate, and a half-size
    dummy pfet on mid (XM13, gate en, its well on mid) for XM11's channel charge at turn-off.
    The row reads 98.7 % at tt, 97.0 % at ss_cold and 90.1 % at ss_hot, and body_reverse 94.5,
    86.5 and 86.8 %, all met, with sfdr at 100.0 and 107.9 dB, settling at 145.4 and 136.8 ns and
    held_gain_error within 0.233 mV at tt and ss_cold (commit 9a30e2b).
    At ff_hot it reads 104.4 % (M2 gate to drain, 2.067 V at turn-off) and body_reverse 102.2 %
    (mid 40 mV above vdd at the en_b edge). Variants that were worse and were dropped: XM14 at
    W 1 (105.2 %), XM8 at W 2 (105.4 %) or L 0.15 (108.3 %), XM3 weaker or behind 20 kOhm
    (111 to 112 % at tt and ss_cold, because the gate then cannot follow mid while XM5 still
    ties it to the top plate). At ff_hot the bound is vdd itself. The constant-VGS switch holds
    its gate about vdd above its input, M5 stands off vdd at rest, mid sits at vdd, and the
    phase drivers' own outputs overshoot vdd by 30 mV at their edges (XM3 and XM10 gate to
    source, 2.011 V), so each edge crosses the bound by 20 to 90 mV. The two rows stay in
    signoff/pending with these figures.

42. **In the wake-up at ss_hot an input switch stood off 2.00 V (102.6 %)** once the stress bench
    was run across a power-down entry and a wake-up. In power-down the vcmi buffer is off and
    vcmi is held at vss. After pd falls the top-plate switches stay on through init while the
    input switches close only in phi1, and the buffer's recovery (0.61 V, down to 0.19 V, then
    up to 0.79 V within 0.7 us) pulls the top plates with it. The bottom plate, floating between
    two p1d pulses, is pumped from the input's 1.25 V to 1.98 V, above the 1.62 V supply, and the
    off switch stands off 2.0 V gate to drain when the next p1d pulse starts. The asynchronous pd
    entry in sampling also set the worst ff_hot figure, 105.5 % (M2 gate to drain, 2.089 V).
    Not mended: the cure is in the phase drivers (the top-plate switches following the input
    switches through init) or in a monotonic restart of the vcmi buffer, and both change blocks
    whose timing rows are met. The row stays in signoff/pending with this case.
    After the hvt pfets went into the phase drivers' p1d and p2 output pairs (item 45), the CI
    run on 15af421 reads 106.2 % at ff_hot, at an ordinary turn-off of an input switch (xswin's
    M2 gate to drain, 2.102 V at 8.45 us), 0.7 points above the figure before the change, and
    102.7 % at ss_hot in the wake-up (xswip's M1, 2.003 V at 11.0 us).

## Power-down

Figures from `signoff sim signoff/rawtrack.toml pd --corner C --at clocks=0,1` and
`make pd_budget` on the schematic cells.

43. **The vcmi buffer drew 0.57 uA in power-down at tt** with its divider switch at the bottom:
    the divider floated up, rref sat at vdd, and the error pair conducted from its lvt loads into
    the follower's gate pull-down. Turning the loads off only moved the current (0.28 uA through
    the pair). Fix: the series switch is a pfet at the top of the divider, so rref falls to vss and
    the pair is off; 8 nA at tt.
44. **vcmi floated to -0.17 V at the pd entry** with only the follower's gate pulled down. Fix:
    vcmi is held at vss by its own nfet in power-down.
45. **idd_pd read 9.64 uA at ff_hot against 10 uA** with minimum-length gating devices in the phase
    drivers: each NOR's pd-gated pfet leaked 0.32 uA. Fix: the pd- and en-gated devices are
    0.5 um long, 8.68 uA (clocks stopped) and 8.78 uA (running). The CI run on e22c623, with the
    stress bench's bootsw and the wake work in, read 9.60 uA at ff_hot, 0.4 uA from the limit.
    Second fix: the pfets of the p1d and p2 output pairs, whose leakage dominated the phase
    drivers' term, are pfet_01v8_hvt (about a tenth of the off-current); the CI run on 15af421
    reads 6.92 uA (clocks running), with every row met that was met before.
46. **The planted logic fault stopped applying** once the sequencer's count limits moved into the
    wake and power-up selection. Fix: the patch was written again on the new sequencer; it still
    fails the logic bench (19 failures).
47. **An attempt at the wake-up case of item 42, not kept.** The top-plate switches' request was
    taken from the p1d request (phi1 and not p2, whether or not run) instead of the sampling
    request, so that through reset, init and a wake the top plates close only with the bottom
    plates and float with them in phi2 (in run the two requests are the same signal). Run from
    the working tree after commit c01137a, stress bench at each corner: ss_hot fell from 102.7 to
    90.7 %, but tt rose from 99.3 to 105.5 % and ss_cold from 96.7 to 99.95 % (ff_hot 106.2 %,
    unchanged). With the top plates floating in phi2 the OTA's restart pulls them up (at tt xp
    went from 0.18 V at 10.5 us to 0.86 V at 10.99 us, vcmi still at 0.70 V), the bottom plate
    follows to 1.85 V, and the input switch stands off 2.058 V gate to drain when the next p1d
    pulse starts at 11.0 us. Both versions fail for one reason: a refresh of the bottom plates
    that ends before vcmi and the OTA have restarted is pumped by the rest of the restart. The
    change was reverted. The cure left is to hold the input switches' refresh until seq releases
    after a wake (one to two periods after pd falls, against 0.7 us for vcmi to recover at
    ss_hot), which moves the meaning of seq's init and the phase drivers' p1d request and so
    every timing row; it was not made in this issue.

## The remaining blocks drawn

bootsw, the sampler, the bias and the vcmi buffer were drawn after power-down, each checked by
its own configuration (signoff/bootsw.toml, sampler.toml, bias.toml) and then simulated from its
extraction in every whole-circuit row.

48. **The bias's first drawing moved the OTA's sink current by 5.7 %.** The iref and vbn mirror
    was drawn in 4.67 um units, the common divisor of the iref diode's 18.67 um and the sinks'
    14 um, so that every device could share one centroid. A copy of the OTA's vbn-gated sink half
    (benches/bias_sink.sp, designed at 30 uA) then read 31.62 uA on the extraction against
    29.92 uA on the schematic at tt, because the kit's models shift the threshold with each
    finger's width, and the core's sinks have 14 um fingers. Halving each device instead (the
    diode 2 x 9.335 um, the sinks 2 x 7 um) still moved the sink copy by +1.2 % at ss_cold and
    the vbp copy by -1.6 %. Fix: every mirror finger exactly as wide as in the schematic; the
    sink copy is then within 0.05 % of the schematic at every corner and the vbp copy within
    0.23 % (signoff sim signoff/bias.toml sink, extracted and --schematic). Single fingers can't
    share a centroid, so the sinks stand symmetric about the diode between dummies.
49. **The vcmi bench opened the loop of a copy of the buffer.** benches/assembly.cir drove vcmi
    from a second vcmibuf instance whose loop the probes could open, while the buffer inside the
    bias drove only the vbcm replica. With the bias simulated from its flat extraction, that copy
    would have stayed a schematic, and no probe can open a loop inside an extracted netlist. Fix:
    vcmibuf is a cell of its own at the top level (netlist/rawtrack.spice), drawn as a second
    cell by layout/bias.tcl, with its replica output cs and its error pair's input cs_in joined
    there; the benches that held the bias alone (op, gain, switch, core_offset, pd_budget) place
    it beside the bias, and the assembly now has one buffer, as the chip has.
50. **Schematic patches stopped reaching the rows.** The planted circuit faults changed
    xschem/bias.sch and xschem/sampler.sch only; with those blocks simulated from their
    layouts, a patched schematic no longer changes what the rows simulate (signoff's own match
    of the extraction would not see it either, since the unpatched layout still matches the
    unpatched netlist that the rows read). Fix: each of the three patches changes the schematic
    and the layout's device table alike, as a designer's slip in a size would, and its build is
    `make extract`.
51. **The bias lines restart more slowly than the wake-up budget gives them.** With the OTA's
    gates on the bias lines (16 pF on vbp) and the sampler on vcmi, benches/bias_wake.sp reads
    3.11 us at tt and 3.49 us at ss_hot on the schematic (3.14 and 3.52 us extracted; vbnc is the
    last line within 2 mV) against the one to two periods that the plan's wake-up budget gives
    the bias. The cause is vbp slewing with about 7.5 uA into its gate load after its pull-up
    releases. The wake rows are met (wake_settle 12 us at most), because the preset and the
    common-mode settling that follow overlap the bias's tail; no change was made in this issue,
    and the bench stays outside CI as a design bench.
52. **Two effects of the extraction flow, kept.** Magic writes the drawn transistors without the
    schematic's nrd and nrs (the kit's 0.29/W of diffusion resistance), which matters only for
    the narrow switches: the extracted bootsw reads a Ron of 164.0 Ohm at 1.25 V at tt and 187.6
    Ohm with the two added by hand (281.9 and 304.3 Ohm at ss_hot; a copy of the bootsw_ron deck,
    outside CI), both under 500 Ohm. Magic also counts metal4 over metal3 across each MIM unit
    (84 aF/um2), where in silicon the MIM's top plate lies between them and shields it; each
    side's Cs gains 262.5 fF (4.4 %) and the hold load 94.6 fF. Both are the same on both sides;
    the simulations keep them.
53. **vcmi sits 3 to 10 mV higher on the extraction** (+5.6 mV at tt, +10 mV at ff_hot, the bias
    configuration's benches), from the buffer's replica diode: the schematic gives it as one
    instance of W = 248 um in 62 fingers, and the merged extraction as 62 parallel instances of
    W = 4 um, and the kit's models take their width terms from each instance's W. The OTA's input
    common mode moves by that much, well inside its window.

54. **The wake-up's floating bottom plate now sets device_stress at tt.** In the CI run on
    53fb1cf the stress bench read 109.84 % at tt (99.3 % on 15af421), 101.99 % at ss_cold and
    102.87 % at ff_hot, each in the wake-up, and 99.01 % at ss_hot (102.7 %). At tt bp_p is left at
    1.08 V when the first p1d pulse after pd falls ends (10.5 us); vcmi then restarts with an
    overshoot to 0.91 V and the OTA pulls xp to 1.17 V, and bp_p follows xp through Cs to 2.12 V.
    When the next p1d pulse starts at 11.0 us the input switch's M1 stands off 2.14 V gate to
    drain. It is the mechanism of items 42 and 47, which the extracted blocks move from ss_hot to
    every corner but ss_hot; outside the wake-up the extraction lowered the figure (tt 96.85 %,
    ff_hot 102.47 % against 106.2 %). The cure is the fourth review's E1 (no plate may float
    while vcmi and the OTA restart), which is the next issue; the row stays in signoff/pending.

The rows named in that issue, read again with every block but the phase drivers extracted, in
the CI run on 53fb1cf (signoff/rawtrack.toml), against the runs on 2458d4a and 15af421, where only
the core was drawn:

| row | 2458d4a | 15af421 | 53fb1cf |
|---|---|---|---|
| offset_sigma, 30 samples, tt | 0.608 mV | 0.600 mV | 0.527 mV |
| held_error, tt and worst | -18.5 uV; -20.0 uV, ff_hot, vcm 1.0 V | -18.3 uV; -19.9 uV, ff_hot, vcm 1.0 V | -17.3 uV; -19.0 uV, ff_hot, vcm 1.0 V |
| held_gain_error, tt and worst | 0.165 mV; 0.239 mV, ss_cold, vcm 0.8 V | -0.172 to 0.153 mV; -0.194 mV, ff_hot, vcm 0.9 V | -0.169 to 0.150 mV; -0.200 mV, ff_hot, vcm 1.0 V |
| settling, tt and worst | 144.5 ns; 151.3 ns, ss_hot | 144.7 ns; 153.7 ns, ss_hot | 157.4 ns; 166.6 ns, ss_hot |
| pm_hold, tt and worst | 76.9 deg; 75.9 deg, ss_hot | 76.9 deg; 75.9 deg, ss_hot | 77.3 deg; 76.3 deg, ss_hot |
| pm_cm, tt and worst | 88.5 deg; 87.3 deg, ss_cold | 88.4 deg; 87.0 deg, ss_cold | 88.6 deg; 87.2 deg, ss_cold |
| pm_vcmi, tt and worst | | 69.1 deg; 68.6 deg, ss_cold | 66.0 deg; 66.0 deg, ss_cold |

Settling is 12 to 13 ns slower, and both loops' margins are a few tenths of a degree higher,
because the extraction loads the OTA more than the schematic's estimates did: each side's Cs
gains 262.5 fF of metal4 over metal3 (item 52), the hold load 94.6 fF, and each bottom plate
112 fF of wiring against the 75 fF estimate it replaced, while xp and xn keep 85 fF each against
10 fF. held_error and held_gain_error move by less than 10 uV, as the sampler's extraction is
symmetric (xp against xn within 0.003 fF) and its switches are mirrored. pm_vcmi fell by 3
degrees because the assembly now has one vcmi buffer, which drives the vbcm replica's 500 um
pair as well as the sampler (item 49); the bench opened a second copy before, whose only load
was the sampler. The offset sigma's fall from 0.600 to 0.527 mV is inside the spread of a
30-sample estimate (about 13 % for one standard deviation): the fixed-seed draws follow the
device list, which the extracted blocks changed, as the power-down devices did before. 300
samples (`make montecarlo` on 53fb1cf, outside CI) give 0.587 mV against 0.623 mV on 15af421
(doc/datasheet.md, Offset budget).

## Wake-up and the input switch's turn-off

55. **The wake-up's floating plate (the fourth review's E1), fixed.** Items 42, 47 and 54
    traced the stress misses of the wake-up to a bottom plate left floating after a p1d pulse
    while vcmi and the OTA restart. Fix: the phase drivers' phi1 inverter, which fed the p1d
    request, became a gate, phi1_hold_b = not(phi1 or (rst_n and preset)), so from a release of
    rst_n or pd until run is latched the input switches stay closed together with the top-plate
    switches, and both plates are held while vcmi and the OTA restart. While rst_n is low the
    switches still pulse once a period, so every bench starts with the boost capacitors charged;
    seq and the model are unchanged (seq keeps init high through reset and the synchroniser, so it
    has no signal for its release without a new port). The series devices are twice as wide, so
    the run-mode edges stay as they were (p1e to p1d fall delay 2.23 to 2.29 ns at tt). The
    boost capacitors are no longer refreshed during init; the boosted gate held 2.901 V over the
    6.5 us hold at tt. Stress bench on the extracted blocks (`signoff sim signoff/rawtrack.toml
    stress --corner C`, on commit 53fb1cf with this change, outside CI): tt 109.84 to 96.98 %, ss_cold
    101.99 to 93.80 %, ss_hot 99.01 to 87.68 %, each now set outside the wake-up; ff_hot 102.87 to
    102.63 %, set by the phase drivers' own edge at pd exit (p1d_b at 2.024 V, the review's E3).
    The wake, power-up, pd, zero and step benches and the logic bench were met at tt and one
    other corner each with the change.
56. **The input switch's turn-off order (E2), recorded.** At ff_hot M3 grounds the boost
    capacitor's bottom plate while M2 still conducts, so the input net behind its 1 kOhm dips
    and M2 stands off 2.010 V gate to drain (with the fix of item 55; vin dips to 0.942 V for
    about 0.3 ns). The sample is frozen earlier, at p1e, so no row moves. Discharging the gate
    first does not work in this switch: M5 holds the gate to top until bot is grounded, and M7
    pulls pgate down with bot. Four attempts, each on a copy of the extracted stress run at ff_hot
    with bootsw edited, outside CI: a local pfet from top to pgate (2.018 V, device_stress
    102.60 %); M3 0.5 um wide (1.837 V, but the turn-on edge then gives M4 2.04 V gate to source,
    103.32 %); M3 1 um wide (1.909 V, 103.25 %); M3's gate through 20 kOhm of res_high_po (1.954
    V, 102.33 %, tt 94.96 %, ss_cold 89.18 %). None reverses the order, and none was drawn; the
    last is the candidate for a later change to bootsw, once it has been run through bootsw_ron,
    switch_ron, sfdr, held_error and LVS.

## Compacted core

57. **The compacted core read -31 uV of offset with rc at tt** (0.0 uV with c), against -35.7
    uV on the first drawing (CI on 53fb1cf). The sinks now stand in one mirrored row, fed from
    the output stack's side, and were first wired with a 2 um vss strap and 0.6 um fn and fp
    straps and lanes. Shorting the wiring of one net at a time in the extraction moved the
    offset by 21.6 uV for vss and 10.1 uV for fn and fp together, and by under 1 uV for vdd,
    tail, sn and sp. Fix: a 5 um vss strap and 2 um fn and fp straps and lanes over the sinks;
    core_offset then read -11.0 uV at tt, -11.2 uV at ss_cold, -9.7 uV at ss_hot and -9.8 uV at
    ff_hot (`signoff run signoff/core.toml`, on commit 53fb1cf with the new script, outside CI).
    Moving tail to the top gate track of every pair tier brought inp and inn from 0.61 to 0.26
    fF apart.

## The compacted core and the wake-up fix in CI

58. **What moved in the CI run on 213dd2b**, the first with the compacted core (item 57) and the
    wake-up fix (item 55), against the run on 53fb1cf. device_stress is met at tt (96.96 %),
    ss_cold (92.15 %) and ss_hot (87.91 %) and missed at ff_hot (102.59 %, xswin's M8 at a clock
    edge); body_reverse is 102.09 % at ff_hot. held_error fell from -17.3 to -6.4 uV at tt (-19.0 to
    -7.1 uV at ff_hot, vcm 1.0 V) and the model's pedestal changed sign (0.304 to -0.204 mV at tt),
    as the core's input wiring changed; held_gain_error reads -0.158 to 0.151 mV at tt (-0.189 mV
    at ff_hot). core_offset with rc is -11.0 uV (-35.7 uV). settling (168.0 ns at ss_hot), both
    phase margins (76.3 and 86.6 deg) and pm_vcmi (66.0 deg) moved by at most 1.6 ns or 0.6 deg.
    The SFDR at tt fell from 104.1 to 100.1 dB (93.2 dB at vcm 0.8 V, the lowest of the vcm rows),
    against 66 dB. idd_pd at ff_hot rose from 6.83 to 7.82 uA with the clocks stopped (6.92 to
    7.38 uA with them running): `make pd_budget` on 213dd2b puts the rise in the phase drivers
    (4,385 to 5,371 nA), whose new hold gate of item 55 leaks with the clocks stopped. The
    30-sample offset sigma reads 0.624 mV (0.527 mV), as the draws follow the device list; 300
    samples (`make montecarlo` on 213dd2b, outside CI) give 0.583 mV (0.587 mV on 53fb1cf).

## Release of pd

59. **The forward body bias row was claimed for any release of pd.** The README and the datasheet
    gave body_forward as met (195.7 mV worst) and pd as asynchronous, with no word on when it may
    be released; the stress and wake benches release pd at the start of a period, as phi1 rises.
    A whole-circuit case reported with the finding (extracted blocks, phases from its schematic,
    tt, pd raised and released 700 ns into a period, while phi2 is high; not run again here)
    read 471 mV on xswip's M4 at vcm 0.8 V and 466 mV at vcm 1.0 V against 300 mV, and 14 mV with
    the release in phi1 or in either gap. Cause: phi2_en = phi2 and en rises as pd falls; pd had
    held p1e, p1d and p1 low, so t = nor(p1e, p1d, p1) is high and p2 starts to rise, while p2_pd
    falls and the released state raises p1d. Each pulls the other down only after both have been
    high for about a nanosecond, so the input and flip switches conduct together, the input
    switches' boost capacitors lose charge into the flip path, and at their first turn-off the
    top plate falls below vdd and forward-biases M4's drain junction. The first held sample after
    valid is still right. Fix: documents only, the circuit is unchanged; the pin table, the
    power-down and device stress sections and the row's conditions say to release pd while phi2
    is low.

## Crossings

Before the corners were taken as closed, `make crossings` ran each block's shortest bench once
outside CI (zero, step, loop, vcmi and powerup on the whole circuit with the merged extraction of
the core; op, gain and switch on the schematic) at five crossings of the specification's ranges
(benches/crossings/corners.toml): ss at -40 C and 1.98 V (ss_cold_high), ff at 125 C and 1.62 V
(ff_hot_low), ff at -40 C and 1.98 V (ff_cold), and the passives against the transistors (ss at
125 C and 1.62 V with res/cap low, ss_hot_rclow; ff at 125 C and 1.98 V with res/cap high,
ff_hot_rchigh). Every row met its limit at every crossing, so no block was mended and no case
was added. The worst figure of each row over the five, from that run on commit 1f5a79e:

| row | worst | where |
|---|---|---|
| held_error | -21.2 uV | ff_cold, vcm 1.0 V |
| output_cm_hold | 0.8158 V | ff_hot_low |
| output_cm | 0.8129 V | ff_hot_low |
| settling, settling_vcm | 94.9 ns | ss_hot_rclow, vcm 1.0 V |
| held_gain_error | -0.207 mV | ff_hot_low |
| pm_hold, pm_cm | 65.2 deg, 86.1 deg | ss_hot_rclow; ss_cold_high |
| pm_vcmi | 65.8 deg | ff_cold |
| powerup | 6.96 us | ff_cold |
| sat_margin | 66.4 mV | ss_cold_high |
| ota_gain_centre, ota_gain_edge | 78.5 dB, 72.9 dB | ff_hot_low; ss_hot_rclow |
| switch_ron | 294 Ohm | ss_hot_rclow |
| cm_switch_ron, init_switch_ron | 13.6 kOhm, 2.97 kOhm | ss_hot_rclow |

After this issue's changes (the hold load, the phase drivers' run gate and p1d request, the
sequencer in the assembly), the same benches ran again at the same five crossings, on the
circuit of commit f216392 (run from commit dcc7217, outside CI, one run folder a bench and
corner under build/crossings). Every row was met at every crossing; the worst of each:

| row | worst | where |
|---|---|---|
| held_error | -20.8 uV | ff_cold, vcm 1.0 V |
| output_cm_hold | 0.8159 V | ff_hot_low, vcm 1.0 V |
| output_cm | 0.8129 V | ff_hot_low, vcm 1.0 V |
| settling, settling_vcm | 166.8 ns | ff_hot_rchigh, vcm 0.8 V |
| held_gain_error | -0.211 mV | ff_cold, vcm 0.8 V |
| pm_hold, pm_cm | 75.2 deg, 86.1 deg | ss_hot_rclow, vcm 1.0 V; ss_cold_high, vcm 1.0 V |
| pm_vcmi | 65.8 deg | ff_cold |
| powerup | 12.96 us | ff_cold; ss_cold_high and ff_cold at vcm 0.8 V |
| sat_margin | 66.4 mV | ss_cold_high |
| ota_gain_centre, ota_gain_edge | 78.5 dB, 72.9 dB | ff_hot_low; ss_hot_rclow |
| switch_ron | 294 Ohm | ss_hot_rclow |
| cm_switch_ron, init_switch_ron | 13.6 kOhm, 2.97 kOhm | ss_hot_rclow |

The pd, stress and wake benches, added with power-down, ran at the same five crossings on the
circuit of commit 15af421 (run in the clean clone of that commit's CI run, outside CI, one run
folder a bench and crossing under build/crossings). The pd and wake rows were met at every
crossing; device_stress was met only at ff_hot_low and body_reverse at ff_hot_low and
ss_hot_rclow. The misses are those of the sign-off corners (signoff/pending) and have the same
causes: with vdd at 1.98 V the bound is vdd, and the bootstrapped switch's edges kick its
devices past it; at 1.62 V and 125 C the floating bottom plate of the wake-up (item 42) does.

| row | worst | where |
|---|---|---|
| idd_pd | 6.92 uA | ff_hot_rchigh, clocks running (3.64 uA at ff_hot_low) |
| out_pd, switches_pd | 0.011 mV, 0.471 mV | ss_hot_rclow; ff_hot_rchigh |
| iref_pd | 1,579 mV | ss_hot_rclow |
| pd_valid_fall | 2.73 ns | ff_hot_low |
| wake_settle, wake_valid | 8.95 us, 7.02 us | ff_cold and ff_hot_rchigh |
| wake_first_sample | -0.225 mV | ff_hot_low, clocks running, vcm 1.0 V |
| device_stress | **106.99 %, missed** | ss_cold_high, xswip's M2 gate to drain 2.118 V at an input turn-off edge; ff_hot_rchigh 106.74 %, ff_cold 105.03 % (M14 at pd falling), ss_hot_rclow 103.95 % (M1 in the wake-up); met at ff_hot_low, 99.19 % |
| body_forward | 203.6 mV | ss_cold_high |
| body_reverse | **104.39 %, missed** | ff_cold, XM9 of xswfp; ss_cold_high 104.34 %, ff_hot_rchigh 102.32 %; met at ss_hot_rclow and ff_hot_low |
