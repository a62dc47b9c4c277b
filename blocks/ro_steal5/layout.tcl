# ro_steal5: the rows of the generator, stage by stage

source layout/generator.tcl

# Device orders
# Devices left to right within a stage. A PMOS entry may name the NMOS device it
# lines up with, so that the gates and outputs of an inverter share columns. Diffusions are turned
# so that neighbours on a common net face each other. The closing detector's PMOS stands alone,
# because its long NMOS puts the gate and drain columns out of line and the pair closed a cycle
# of channel constraints.
set stage_nmos {xmns xmn xmsw xmlim xmcn xmtn xmpd xmgn xmhn}
set stage_en_nmos {xmns xmn xmne xmsw xmlim xmcn xmtn xmpd xmgn xmhn}
set stage_pmos {
    xmp {}  xmps {}  xmcs {}  xmcp xmcn  xmtp xmtn  xmgp xmgn  xmhp {}
}
set stage_en_pmos {
    xmp {}  xmpe {}  xmps {}  xmcs {}  xmcp xmcn  xmtp xmtn  xmgp xmgn  xmhp {}
}
set buffer_nmos {xmos2 xmo1n xmo2n xmo3n}
set buffer_pmos {xmos1 {}  xmo1p xmo1n  xmo2p xmo2n  xmo3p xmo3n}
set bias_nmos {xmbd xmbm}
set bias_pmos {xmbp xmbm}

# Stage order
# Stages interleave as 1 5 2 4 3, so that no ring node runs back along the block; each
# spans two to three stage pitches. The buffer hangs on ring5 and sits at stage 1's end,
# mirrored so that its input faces stage 1. Stages 1 and 5 are mirrored and the bias
# devices sit between stages 4 and 3 as a spacer, which brings the five ring nodes' wiring
# within about 10 % of their mean (make wiring). Much larger bias devices push ring2 past
# the 15 % bound.
set groups [list \
    [list "" $buffer_nmos $buffer_pmos 1] \
    [list xstage1 $stage_en_nmos $stage_en_pmos 1] \
    [list xstage5 $stage_nmos $stage_pmos 1] \
    [list xstage2 $stage_nmos $stage_pmos] \
    [list xstage4 $stage_nmos $stage_pmos] \
    [list "" $bias_nmos $bias_pmos] \
    [list xstage3 $stage_nmos $stage_pmos]]
lay_out $groups blocks/ro_steal5/netlist/schematic/ro_steal5.sky130.spice build/ro_steal5 xrbias
quit -noprompt
