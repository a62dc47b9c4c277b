* A flat stand-in for the extracted ring: each stage's opening node a held high, its output ramped,
* its switch gated by a piece of vc and a gate-logic device whose drain is vc
.subckt stand_in_fet d g s b
rds d s 1meg
rgate g b 1meg
.ends

.subckt ro_steal5 en out vdd vss
va1 xstage1_a vss 1.8
vring1 ring1 vss pwl(0 0 10n 1.8)
rvc1 xstage1_vc vss 1meg
X11 xstage1_st xstage1_vc ring1 vss stand_in_fet
X21 xstage1_vc xstage1_vg xstage1_a vss stand_in_fet
rst1 xstage1_st vss 1meg
va2 xstage2_a vss 1.8
vring2 ring2 vss pwl(0 0 10n 1.8)
rvc2 xstage2_vc vss 1meg
rpiece2 xstage2_vc xstage2_vc__a_100_2t0 100
X12 xstage2_st xstage2_vc__a_100_2t0 ring2 vss stand_in_fet
X22 xstage2_vc xstage2_vg xstage2_a vss stand_in_fet
rst2 xstage2_st vss 1meg
va3 xstage3_a vss 1.8
vring3 ring3 vss pwl(0 0 10n 1.8)
rvc3 xstage3_vc vss 1meg
X13 xstage3_st xstage3_vc ring3 vss stand_in_fet
X23 xstage3_vc xstage3_vg xstage3_a vss stand_in_fet
rst3 xstage3_st vss 1meg
va4 xstage4_a vss 1.8
vring4 ring4 vss pwl(0 0 10n 1.8)
rvc4 xstage4_vc vss 1meg
rpiece4 xstage4_vc xstage4_vc__a_100_4t0 100
X14 xstage4_st xstage4_vc__a_100_4t0 ring4 vss stand_in_fet
X24 xstage4_vc xstage4_vg xstage4_a vss stand_in_fet
rst4 xstage4_st vss 1meg
va5 xstage5_a vss 1.8
vring5 ring5 vss pwl(0 0 10n 1.8)
rvc5 xstage5_vc vss 1meg
X15 xstage5_st xstage5_vc ring5 vss stand_in_fet
X25 xstage5_vc xstage5_vg xstage5_a vss stand_in_fet
rst5 xstage5_st vss 1meg
rout out vss 1meg
.ends
