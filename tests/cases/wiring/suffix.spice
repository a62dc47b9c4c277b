* values with SPICE scale suffixes and unit letters
.subckt ro_steal5 en out vdd vss
Rw0 ring1 ring1__a_1000_1713n0 0.12k
Cw0 ring1 vss 1.5f
Cw1 ring1__a_1000_1713n0 vss 1.2fF
Cw2 ring2 vss 0.0025p
Cw4 ring2__a_2000_1713n0 vss 300a
.ends ro_steal5
.end
