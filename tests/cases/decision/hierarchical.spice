* The hierarchical schematic has no flat node xstage3_a
.subckt ro_steal5_stage in out vc a vss
r1 in out 1k
r2 vc a 1k
r3 a vss 1k
.ends
.subckt ro_steal5 en out vdd vss
xstage1 ring5 ring1 vc1 a1 vss ro_steal5_stage
xstage2 ring1 ring2 vc2 a2 vss ro_steal5_stage
xstage3 ring2 ring3 vc3 a3 vss ro_steal5_stage
xstage4 ring3 ring4 vc4 a4 vss ro_steal5_stage
xstage5 ring4 ring5 vc5 a5 vss ro_steal5_stage
.ends
