* The pair with its NMOS doubled by m=2
.subckt pair in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=2
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
