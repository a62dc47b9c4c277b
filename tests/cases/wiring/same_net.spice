* a capacitor between two pieces of ring1, which loads nothing
.subckt ro_steal5 en out vdd vss
Rw0 ring1 ring1__a_1000_1713n0 120.0
Rw1 ring2 ring2__a_2000_1713n0 95.5
Cw0 ring1 ring1__a_1000_1713n0 5e-15
Cw1 ring1 vss 1e-15
Cw2 ring2__a_2000_1713n0 vss 1e-15
.ends ro_steal5
