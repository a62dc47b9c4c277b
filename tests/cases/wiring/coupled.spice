* ring1 and ring2 coupled by 2 fF, each with 1 fF to vss
.subckt ro_steal5 en out vdd vss
Rw0 ring1 ring1__a_1000_1713n0 120.0
Rw1 ring2 ring2__a_2000_1713n0 95.5
Cw0 ring1__a_1000_1713n0 ring2__a_2000_1713n0 2e-15
Cw1 ring1 vss 1e-15
Cw2 ring2__a_2000_1713n0 vss__label3xt0 1e-15
.ends ro_steal5
