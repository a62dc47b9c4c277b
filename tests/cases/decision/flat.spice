* A flat stand-in for the extracted ring: each stage's opening node a held high, its output ramped
.subckt ro_steal5 en out vdd vss
va1 xstage1_a vss 1.8
vring1 ring1 vss pwl(0 0 10n 1.8)
rvc1 xstage1_vc vss 1meg
va2 xstage2_a vss 1.8
vring2 ring2 vss pwl(0 0 10n 1.8)
rvc2 xstage2_vc vss 1meg
va3 xstage3_a vss 1.8
vring3 ring3 vss pwl(0 0 10n 1.8)
rvc3 xstage3_vc vss 1meg
va4 xstage4_a vss 1.8
vring4 ring4 vss pwl(0 0 10n 1.8)
rvc4 xstage4_vc vss 1meg
va5 xstage5_a vss 1.8
vring5 ring5 vss pwl(0 0 10n 1.8)
rvc5 xstage5_vc vss 1meg
rout out vss 1meg
.ends
