* a block whose stage has no stealing switch, so no node vc
.subckt plain_stage in out vbp vbn vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends

.subckt plain en out vdd vss
xstage1 en out vbp vbn vdd vss plain_stage
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
.ends
