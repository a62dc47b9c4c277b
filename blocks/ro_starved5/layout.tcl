# ro_starved5: the rows of the generator for the current-starved style, drawn as the cell ro_steal5

source layout/generator.tcl

# Device orders
# Each starving device sits beside the main device that it feeds, so that p1 and n1 join
# through the diffusion. The NAND's enable devices follow, and its extra PMOS reaches p1
# through the channel.
set stage_nmos {xmns xmn}
set stage_en_nmos {xmns xmn xmne}
set stage_pmos {xmps {}  xmp xmn}
set stage_en_pmos {xmps {}  xmp xmn  xmpe xmne}
set buffer_nmos {xmos2 xmo1n xmo2n xmo3n}
set buffer_pmos {xmos1 {}  xmo1p xmo1n  xmo2p xmo2n  xmo3p xmo3n}
set bias_nmos {xmbd xmbm}
set bias_pmos {xmbp xmbm}

# Stage order
# As in ro_steal5, the stages interleave as 1 5 2 4 3 with the buffer on ring5 at stage 1's
# end, and the bias devices sit between stages 4 and 3 as a spacer. Of the ways to mirror the
# five stages, mirroring 5 and 3 alone brought the ring nodes' wiring closest together at the
# sizes first tried. At the committed sizes ring5 lies farthest from the mean, 12.9 % over it.
# Stage 1 then turns its enable devices towards stage 5.
set groups [list \
    [list "" $buffer_nmos $buffer_pmos 1] \
    [list xstage1 $stage_en_nmos $stage_en_pmos] \
    [list xstage5 $stage_nmos $stage_pmos 1] \
    [list xstage2 $stage_nmos $stage_pmos] \
    [list xstage4 $stage_nmos $stage_pmos] \
    [list "" $bias_nmos $bias_pmos] \
    [list xstage3 $stage_nmos $stage_pmos 1]]
lay_out $groups blocks/ro_starved5/netlist/schematic/ro_starved5.sky130.spice build/ro_starved5 xrbias
quit -noprompt
