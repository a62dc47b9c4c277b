* A plain five-stage ring standing in for ro_steal5, slowed by {cring} on each stage node. Each stage's
* vc is high from the fall of its input to the fall of the next stage's output.
.subckt window_gate prev next vc vdd vss
xpb nextb next vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnb nextb next vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 up prev vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp2 vc nextb up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 vc prev vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 vc nextb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt stage in out next vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xgate in next vc vdd vss window_gate
.ends

.subckt stage_en in en out next vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpe out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xne out en ne vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn ne in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xgate in next vc vdd vss window_gate
.ends

.subckt ro_steal5 en out vdd vss
xstage1 ring5 en ring1 ring2 vdd vss stage_en
xstage2 ring1 ring2 ring3 vdd vss stage
xstage3 ring2 ring3 ring4 vdd vss stage
xstage4 ring3 ring4 ring5 vdd vss stage
xstage5 ring4 ring5 ring1 vdd vss stage
c1 ring1 vss {cring}
c2 ring2 vss {cring}
c3 ring3 vss {cring}
c4 ring4 vss {cring}
c5 ring5 vss {cring}
xpo out ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xno out ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
