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
