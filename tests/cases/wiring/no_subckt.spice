* capacitors outside any subcircuit
Cw0 ring1 vss 1e-15
Cw1 ring2 vss 1e-15
