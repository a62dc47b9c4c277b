* a resistor value that does not read
.subckt ro_steal5 en out vdd vss
Rw0 ring1 ring1__a_1 1.2.3
Cw0 ring1 vss 1e-15
Cw1 ring2 vss 1e-15
.ends ro_steal5
