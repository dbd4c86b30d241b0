# Schematics

Every leaf cell is drawn in xschem as its circuit, and the drawing in xschem/CELL.sch is the source
that `make netlist` turns into the simulated netlist. Until commit 1a9fb41 each cell was a SPICE
device list that a script typed out as a grid of labelled devices with no wires. The drawings
replaced those lists cell by cell, and each drawn cell was compared with the old netlist before its
list was deleted.

## Comparison with the device lists

The old netlists were made from an export of commit 1a9fb41 and compared with Netgen, using the
kit's setup file. A cell that lives inside another one's netlist (ota and cmfb in core, vcmibuf in
bias) is compared as that subcircuit of its parent's file.

```
git archive 1a9fb41 | tar -x -C /tmp/old && make -C /tmp/old netlist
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
