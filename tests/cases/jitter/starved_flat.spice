* the current-starved ring flattened as extraction names it: nets in pieces NET__*, stage nets as xstageK_NET
.subckt ro_steal5 en out vdd vss
X0 xstage1_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.5
X1 ring1__a_1t0 ring5 xstage1_p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X2 ring1 en xstage1_ne vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X3 xstage1_ne ring5 xstage1_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X4 xstage1_n1 vbn__a_3t2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5
X5 ring2 ring1 xstage2_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X6 ring3 ring2 xstage3_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X7 ring4 ring3 xstage4_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X8 ring5 ring4 xstage5_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X9 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.5
X10 out ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 ring1 ring1__a_1t0 12.5
Rw1 vbn vbn__a_3t2 20.0
C0 ring1 vss 1.5e-15
C1 xstage1_n1 vss 0.3f
.ends
