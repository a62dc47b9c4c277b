* Stand-in for ro_steal5 whose ring nodes repeat every 250 ns, so ring1 rises 6 times in 1.5 us
.subckt ro_steal5 en out vdd vss
vring1 ring1 vss pwl(0 0 1n 1.8 125n 1.8 126n 0 250n 0) r=0
vring2 ring2 vss pwl(0 1.8 50n 1.8 51n 0 175n 0 176n 1.8 250n 1.8) r=0
vring3 ring3 vss pwl(0 0 100n 0 101n 1.8 225n 1.8 226n 0 250n 0) r=0
vring4 ring4 vss pwl(0 1.8 25n 1.8 26n 0 150n 0 151n 1.8 250n 1.8) r=0
vring5 ring5 vss pwl(0 0 75n 0 76n 1.8 200n 1.8 201n 0 250n 0) r=0
rout out ring5 1k
.ends
