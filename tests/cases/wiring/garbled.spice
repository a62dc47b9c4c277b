* a line cut short at its start
.subckt ro_steal5 en out vdd vss
Cw0 ring1 vss 1e-15
ng2__a_2000_1713n0 vss 1e-15
Cw2 ring2 vss 1e-15
.ends ro_steal5
