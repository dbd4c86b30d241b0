** a cell that holds another cell, which the check does not follow
.subckt pair a y vdd vss
Xinner a y vdd vss inverter
.ends
