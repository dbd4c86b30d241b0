* bench clocks: 1 MS/s, phi1 0 to 450 ns, phi2 475 to 975 ns, 1 ns edges
Vphi1 phi1s 0 PULSE(0 {vdd} 0 1n 1n 449n 1u)
Vphi2 phi2s 0 PULSE(0 {vdd} 475n 1n 1n 499n 1u)
