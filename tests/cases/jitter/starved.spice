* a hierarchical current-starved ring: bias lines vbp and vbn, no switch
.subckt ro_steal5_stage in out vbp vbn vdd vss
xmps p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.5
xmp out in p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xmn out in n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmns n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5
.ends

.subckt ro_steal5_stage_en in en out vbp vbn vdd vss
xmps p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.5
xmp out in p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xmpe out en p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xmne out en ne vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmn ne in n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmns n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5
.ends

.subckt ro_steal5 en out vdd vss
xstage1 ring5 en ring1 vbp vbn vdd vss ro_steal5_stage_en
xstage2 ring1 ring2 vbp vbn vdd vss ro_steal5_stage
xstage3 ring2 ring3 vbp vbn vdd vss ro_steal5_stage
xstage4 ring3 ring4 vbp vbn vdd vss ro_steal5_stage
xstage5 ring4 ring5 vbp vbn vdd vss ro_steal5_stage
xrbias vdd vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=39
xmbd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.5
xmbm vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.5
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1.5
xmo1p out ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmo1n out ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
