# Plain inverter delay cell: a ring of five inverters whose long channels set the frequency,
# with no bias and no added capacitor

source [file join [file dirname [file normalize [info script]]] shared.tcl]

namespace eval inverter {
    # The sizes that the search varies: the channel length of every ring device, which sets
    # the drive (W/L) and the gate load (W L) together, and the two widths
    variable free {l_ring w_n w_p}
    # The NAND's two series NMOS are each nand_ratio times w_n wide, so that stage 1 falls as
    # fast as the others. A narrow PMOS gives the ring a slow rising edge, which keeps the
    # output high for longer, so the buffer's second inverter has a PMOS four times its NMOS
    # to raise its threshold. The last inverter keeps ro_steal5's hand sizes.
    variable rules {
        l_min 0.15  nand_ratio 2.0  w_buf2_n 0.42  w_buf2_p 1.68  w_buf3_n 0.84  w_buf3_p 1.68
    }
    # 10 x 3 x 5 = 150 points
    variable grid {
        l_ring {1.0 1.2 1.3 1.4 1.5 2.0 3.0 4.0 6.0 8.0}
        w_n    {0.42 0.6 0.84}
        w_p    {0.42 0.6 0.84 1.26 1.68}
    }
}

set inverter::stage {
.subckt ${cell}_stage in out vdd vss
xmp out in vdd vdd $pmos w=${w_p} l=${l_ring}
xmn out in vss vss $nmos w=${w_n} l=${l_ring}
.ends
}

# The enable stage: a NAND whose enable device sits at the output, so that the inner node
# rests at vss when disabled
set inverter::stage_en {
.subckt ${cell}_stage_en in en out vdd vss
xmp out in vdd vdd $pmos w=${w_p} l=${l_ring}
xmpe out en vdd vdd $pmos w=${w_p} l=${l_ring}
xmne out en ne vss $nmos w=${w_nand_n} l=${l_ring}
xmn ne in vss vss $nmos w=${w_nand_n} l=${l_ring}
.ends
}

# The buffer's first inverter: a copy of the ring's inverter
set inverter::first {xmo1p buf1 ring5 vdd vdd $pmos w=${w_p} l=${l_ring}
xmo1n buf1 ring5 vss vss $nmos w=${w_n} l=${l_ring}
}

# Netlist text of a whole block from a kit and the sizes of a sizes file
proc inverter::render {kit given cell} {
    dict for {key value} $kit { set $key $value }
    dict for {key value} [shared::sizes inverter $given] { set $key $value }
    set w_nand_n [shared::snap [expr {$nand_ratio * $w_n}] $grid]
    set text [subst -nocommands $inverter::stage]
    append text [subst -nocommands $inverter::stage_en]
    set bias_nets ""
    set bias ""
    set first [subst -nocommands $inverter::first]
    append text [subst -nocommands $shared::ring]
    return $text
}
