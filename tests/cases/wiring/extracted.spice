* ring1 and ring2 of ro_steal5 in the form of a Magic extraction
.subckt ro_steal5 en out vdd vss
X0 ring2__a_6829_1713t0 ring1__a_1507_1713t5 xstage2_n1__a_7153_522t0 vss__label3xt7 sky130_fd_pr__nfet_01v8 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 w=1.25 l=0.15
X1 xstage2_a ring1__a_1507_1713t7 xstage2_p2 vdd__label2xt111
+ sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 xstage2_a__a_8343_522t2 ring1__a_1507_1713t4 vss__label3xt46 vss__label3xt2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 ring2 ring1 xstage2_p1 vdd__label2xt54 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.15
Rw0 ring1 ring1__a_1507_1713n8 561.505
Rw1 ring1__a_1507_1713n8 ring1__a_1507_1713t0 187.71
Rw2 ring1__a_1507_1713n8 ring1__a_1507_1713n10 0.445212
Rw3 ring1__a_1507_1713n10 ring1__a_1507_1713n9 6.41637
Rw4 ring1__a_1507_1713n9 ring1__a_1507_1713t5 556.031
Rw5 ring1__a_1507_1713n9 ring1__a_1507_1713t7 641.597
Rw6 ring1__a_1507_1713n10 ring1__a_1507_1713t4 57.3919
Rw7 ring2 ring2__a_6829_1713n3 402.16
Rw8 ring2__a_6829_1713n3 ring2__a_6829_1713t0 96.2
Rw9 ring2__a_6829_1713n3 ring2__a_6829_1713n4 3.17
Rw10 ring2__a_6829_1713n4 ring2__a_6829_1713t1 812.9
Rw11 xstage2_a xstage2_a__a_8343_522n0 210.4
Rw12 xstage2_a__a_8343_522n0 xstage2_a__a_8343_522t2 75.08
Rw13 vss vss__label3xt2 0.82
Rw14 vss vss__label3xt46 1.93
Cw0 ring1 vss 3.0817e-16
Cw1 ring1__a_1507_1713n8 vss__label3xt2 1.64995e-15
Cw2 ring1__a_1507_1713n10 vss__label3xt46 2.2193e-16
Cw3 ring1__a_1507_1713n9 ring2__a_6829_1713n3 4.3236e-16
Cw4 ring1__a_1507_1713n9 ring2__a_6829_1713n4 1.42903e-16
Cw5 ring1__a_1507_1713n10 xstage2_a__a_8343_522n0 5.42725e-17
Cw6 ring1__a_1507_1713n8 vdd__label2xt54 2.0897e-16
Cw7 ring1__a_1507_1713n8 ring1__a_1507_1713n9 6.97e-17
Cw8 ring1__a_1507_1713n10
+ vss 9.05e-16
Cw9 ring2 vss 2.48e-16
Cw10 ring2__a_6829_1713n3 vss__label3xt7 1.1302e-15
Cw11 ring2__a_6829_1713n4 vdd__label2xt111 3.90145e-16
Cw12 ring2 ring1 1.16e-16
Cw13 xstage2_a__a_8343_522n0 vss 4.15e-19
.ends ro_steal5
