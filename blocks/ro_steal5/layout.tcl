# ro_steal5: the rows of the generator, stage by stage

source layout/generator.tcl

# Row orders
# Devices left to right, stage by stage. A PMOS entry may name the NMOS device it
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
set tail_nmos {xmos2 xmo1n xmo2n xmo3n xmbd xmbm}
set tail_pmos {xmos1 {}  xmo1p xmo1n  xmo2p xmo2n  xmo3p xmo3n  xmbp xmbm}
set resistor xrbias

set groups {}
for {set stage 1} {$stage <= 5} {incr stage} {
    if {$stage == 1} {
        lappend groups [list xstage$stage $stage_en_nmos $stage_en_pmos]
    } else {
        lappend groups [list xstage$stage $stage_nmos $stage_pmos]
    }
}
lappend groups [list "" $tail_nmos $tail_pmos]
lassign [row_order $groups] nmos_order pmos_order

draw_block ro_steal5 blocks/ro_steal5/netlist/schematic/ro_steal5.sky130.spice \
    $nmos_order $pmos_order $resistor {en out}
write_block ro_steal5 build/ro_steal5
quit -noprompt
