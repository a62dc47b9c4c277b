* a wiring resistor from a ring1 piece to vss, which the AC run sees and the sum does not
.subckt ro_steal5 en out vdd vss
Rw0 ring1 ring1__a_1000_1713n0 120.0
Rw1 ring1__a_1000_1713n0 vss__label3xt0 5.0e6
Rw2 ring2 ring2__a_2000_1713n0 95.5
Cw0 ring1 vss 1e-15
Cw1 ring2__a_2000_1713n0 vss 1e-15
.ends ro_steal5
