* a capacitor value that is not a number
.subckt ro_steal5 en out vdd vss
Cw0 ring1 vss 1e-15
Cw1 ring2 vss 1.0.5e-15
.ends ro_steal5
