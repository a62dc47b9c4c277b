* The pair as two one-device subcircuits, each instantiated once
.subckt half_n out in vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends
.subckt half_p out in vdd
mp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
.subckt pair in out vdd vss
xlow out in vss half_n
xhigh out in vdd half_p
r1 in out 1k
.ends
