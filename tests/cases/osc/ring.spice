* A plain five-stage ring standing in for ro_steal5, slowed by {cring} on each stage node
.subckt ro_steal5 en out vdd vss
xp1 r1 r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpe r1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xne r1 en ne vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1 ne r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3 r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn3 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4 r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn4 r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp5 r5 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn5 r5 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
c1 r1 vss {cring}
c2 r2 vss {cring}
c3 r3 vss {cring}
c4 r4 vss {cring}
c5 r5 vss {cring}
xpo out r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xno out r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
