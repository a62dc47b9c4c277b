* a hierarchical inverter ring: no bias lines and no switch
.subckt ro_steal5_stage in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4.0
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
.ends

.subckt ro_steal5_stage_en in en out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4.0
xmpe out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4.0
xmne out en ne vss sky130_fd_pr__nfet_01v8 w=0.84 l=4.0
xmn ne in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4.0
.ends

.subckt ro_steal5 en out vdd vss
xstage1 ring5 en ring1 vdd vss ro_steal5_stage_en
xstage2 ring1 ring2 vdd vss ro_steal5_stage
xstage3 ring2 ring3 vdd vss ro_steal5_stage
xstage4 ring3 ring4 vdd vss ro_steal5_stage
xstage5 ring4 ring5 vdd vss ro_steal5_stage
xmo1p out ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4.0
xmo1n out ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
.ends
