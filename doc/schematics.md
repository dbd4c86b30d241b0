# Schematics

Every leaf cell is drawn in xschem as its circuit, and the drawing in xschem/CELL.sch is the source
that `make netlist` turns into the simulated netlist. Until commit 1a9fb41 each cell was a SPICE
device list that a script typed out as a grid of labelled devices with no wires. The drawings
replaced those lists cell by cell, and each drawn cell was compared with the old netlist before its
list was deleted.

The first drawing of each cell was typed out by a short script that placed the kit's symbols
and the wires at coordinates and took the instance order and ports from the cell's netlist at
1a9fb41, so that the new netlist came out line for line as the old one. The .sch files have been
edited in xschem since (the sampler's hold load, the phase drivers' p1d request gate, the
wire-load capacitors taken out of the drawn blocks, the vcmi buffer moved out of the bias), so
the scripts no longer produced what is committed and were removed; git keeps them up to the
commit before the removal.

Open a cell from the xschem folder with the kit's settings, for example
`cd xschem && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc ota.sch`. Each cell is
laid out as the circuit is usually drawn: the supply rail on top and ground at the bottom, signals
flowing left to right, differential halves mirrored, and stacks and mirrors as columns. The phase
drivers are drawn in rows (the run gate and run latch, then the sampling request, delay line and
edge gates, then one row for each of the four output drivers), and their logic is drawn gate by
gate at transistor level.

A few conventions keep the netlists as they were:

- Wires make every connection except the clocks, the bias lines and the supplies, which use net
  labels.
- An internal node that a bench or the layout refers to by name (`top`, `fn`, `sn`, `rf` and so on)
  carries one name tag on its wire.
- A device whose body is on a supply uses the kit's three-pin symbol with `body=vdd` or `body=vss`;
  a well tied to its own source is wired to that source.
- Every transistor keeps the kit's `ad`, `as`, `pd` and `ps` expressions, so xschem writes the same
  junction areas as before.
- The ota, cmfb and vcmibuf symbols were redrawn so that core.sch and bias.sch read as circuits.
  Every symbol keeps its pin names and order, because netlist/rawtrack.spice and the benches
  connect the cells by position.

## Comparison with the device lists

The old netlists were made from an export of commit 1a9fb41 and compared with Netgen, using the
kit's setup file. A cell that lives inside another one's netlist (ota and cmfb in core, vcmibuf in
bias) is compared as that subcircuit of its parent's file.

```
mkdir -p /tmp/old && git archive 1a9fb41 | tar -x -C /tmp/old && make -C /tmp/old netlist
make netlist
netgen -batch lvs "/tmp/old/build/netlist/sampler.spice sampler" "build/netlist/sampler.spice sampler" \
  $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/lvs/sampler.log
diff <(grep -v '^\*\* s.._path' /tmp/old/build/netlist/sampler.spice) \
  <(grep -v '^\*\* s.._path' build/netlist/sampler.spice)
```

The devices column counts the netlist's instances; Netgen merges parallel capacitors and fingers
before it compares, so its own count is lower. Each row was run on the commit that adds it.

| cell | devices | Netgen | netlist text |
|---|---|---|---|
| sampler | 17 (8 MIM, 5 MOS, 4 wire loads) | circuits match uniquely, no property error | identical but for the path comments |
| ota | 19 MOS | circuits match uniquely, no property error (compared inside core) | identical but for the path comments |
| cmfb | 20 (4 MIM, 16 MOS) | circuits match uniquely, no property error (compared inside core) | identical but for the path comments |
| core | 2 (ota and cmfb) | circuits match uniquely, no property error | identical but for the path comments |
| bias | 22 (20 MOS, 1 resistor, the vcmibuf instance) | circuits match uniquely, no property error | identical but for the path comments |
| vcmibuf | 19 (9 resistors, 9 MOS, 1 MIM) | circuits match uniquely, no property error (compared inside bias) | identical but for the path comments |
| bootsw | 14 (11 MOS, 1 MIM, 2 wire loads) | circuits match uniquely, no property error | identical but for the path comments |
| phases | 126 MOS | circuits match uniquely, no property error | identical but for the path comments |

## Checks after the redraw

These were run at tt on the commit that adds this section, after `make netlist extract`.

| check | command | result |
|---|---|---|
| core LVS and DRC | `signoff run signoff/core.toml --only lvs,drc` | both pass (core.area_um2 76816) |
| zero-input bench | `signoff sim signoff/rawtrack.toml zero --corner tt` | err_uv -18.818 and cm_v 0.80888 at vcm 1.0 V, and every printed figure equals the same run on the 1a9fb41 export |
| planted fault vbcm_replica_sink | `git apply tests/faults/vbcm_replica_sink.patch`, then the zero bench | M19 becomes W=28 nf=2 in bias.spice as with the old patch, and output_cm_hold misses at 0.9275 V |

The fault patch now edits xschem/bias.sch. Applied to this tree and, in its old form, to the
1a9fb41 export, it gives the same bias netlist. The layout fault tests/faults/cascode_well_net.patch
edits layout/core.tcl and was left as it was; it still applies.
