* ring3 20 % below the mean of the ring nets
.subckt ro_steal5 en out vdd vss
X0 ring2 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X1 ring2__a_2000_1713n0 ring1__a_1000_1713n0 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
Rw1 ring1 ring1__a_1000_1713n0 180.5
Cw1 ring1 vss 8.125e-16
Cw2 ring1__a_1000_1713n0 vss__label3xt1 5e-16
Rw2 ring2 ring2__a_2000_1713n0 180.5
Cw3 ring2 vss 8.125e-16
Cw4 ring2__a_2000_1713n0 vss__label3xt2 5e-16
Rw3 ring3 ring3__a_3000_1713n0 180.5
Cw5 ring3 vss 5e-16
Cw6 ring3__a_3000_1713n0 vss__label3xt3 5e-16
Rw4 ring4 ring4__a_4000_1713n0 180.5
Cw7 ring4 vss 8.125e-16
Cw8 ring4__a_4000_1713n0 vss__label3xt4 5e-16
Rw5 ring5 ring5__a_5000_1713n0 180.5
Cw9 ring5 vss 8.125e-16
Cw10 ring5__a_5000_1713n0 vss__label3xt5 5e-16
.ends ro_steal5
