* the flat netlist with no switch gate in stage 3
.subckt ro_steal5 en out vdd vss
X0 ring1__a_1t0 ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 ring2 ring1__a_1t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 ring4 ring3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 ring5 ring4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 out ring5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X7 xstage1_vc xstage1_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 xstage2_vc en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 xstage3_vx en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 xstage4_vc en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X11 xstage5_vc en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 ring1 ring1__a_1t0 12.5
C0 ring1 vss 1.5e-15
C1 ring1__a_1t0 vss 0.5f
C2 ring1__a_1t0 ring2 2e-15
C3 xstage1_vc__a_2t1 vss 3e-16
C4 xstage1_vc xstage1_a 1e-16
.ends
