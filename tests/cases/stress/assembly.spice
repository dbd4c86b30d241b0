* a two-level assembly for the stress check's tests

.subckt rawtrack a b vdd vss
Xone a inner vdd vss pair
Xtwo inner b vdd vss pair
Rload inner vss 1k
.ends
