* the inverter ring flattened as extraction names it: nets in pieces NET__*, the NAND's inner net as xstage1_ne
.subckt ro_steal5 en out vdd vss
X0 ring1__a_1t0 ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4.0
X1 ring1 en xstage1_ne vss sky130_fd_pr__nfet_01v8 w=0.84 l=4.0
X2 xstage1_ne ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4.0
X3 ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
X4 ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
X5 ring4 ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
X6 ring5 ring4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
X7 out ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
Rw0 ring1 ring1__a_1t0 12.5
C0 ring1 vss 1.5e-15
C1 xstage1_ne vss 0.2f
.ends
