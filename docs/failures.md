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
