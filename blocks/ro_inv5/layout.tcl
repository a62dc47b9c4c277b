# ro_inv5: the rows of the generator for the inverter style, drawn as the cell ro_steal5

source layout/generator.tcl

# Device orders
# The NAND's PMOS share out between them, and each PMOS lines up with the NMOS of its gate.
set stage_nmos {xmn}
set stage_en_nmos {xmne xmn}
set stage_pmos {xmp xmn}
set stage_en_pmos {xmpe xmne  xmp xmn}
set buffer_nmos {xmo1n xmo2n xmo3n}
set buffer_pmos {xmo1p xmo1n  xmo2p xmo2n  xmo3p xmo3n}

# Stage order
# As in ro_steal5, the stages interleave as 1 5 2 4 3 with the buffer on ring5 at stage 1's
# end. The style has no bias, so the block has no resistor and no bias lines. A stage of one
# device per row turns the same way mirrored or not, so only stage 1 and the buffer are mirrored.
# At the committed sizes ring5 carries 38.8 % more wiring capacitance than the mean of the
# ring nodes, and ring2 and ring3 about 16 % less. Ring5 also reaches the buffer. No order that
# we tried at l_ring 4 brought ring5 within 15 %.
set groups [list \
    [list "" $buffer_nmos $buffer_pmos 1] \
    [list xstage1 $stage_en_nmos $stage_en_pmos 1] \
    [list xstage5 $stage_nmos $stage_pmos 1] \
    [list xstage2 $stage_nmos $stage_pmos] \
    [list xstage4 $stage_nmos $stage_pmos] \
    [list xstage3 $stage_nmos $stage_pmos]]
lay_out $groups blocks/ro_inv5/netlist/schematic/ro_inv5.sky130.spice build/ro_inv5 {}
quit -noprompt
