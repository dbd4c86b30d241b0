* reference, source impedance and ADC load around the assembly
Iref 0 iref 10u
Rirefp iref 0 100Meg
Rsp vips vip 1k
Rsn vins vin 1k
Vcmref vcmrefs 0 0.8
Rcmref vcmrefs vcmref 1k
Cadcp outp 0 2p
Cadcn outn 0 2p
Rphi1 phi1s phi1 100
Rphi2 phi2s phi2 100
Rrst rst_ns rst_n 1k
Rpd pds pd 1k
Xdut vip vin outp outn phi1 phi2 rst_n pd iref vcmref valid vdd 0 rawtrack
