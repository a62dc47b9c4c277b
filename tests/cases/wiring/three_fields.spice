* a capacitor line with three fields
.subckt ro_steal5 en out vdd vss
Cw0 ring1 vss 1e-15
Cw1 ring2 1e-15
.ends ro_steal5
