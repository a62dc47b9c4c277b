# Current-starved delay cell: ro_steal5's stage without the stealing path, a main inverter
# between a starving PMOS and NMOS mirrored from the shared bias

source [file join [file dirname [file normalize [info script]]] shared.tcl]

namespace eval starved {
    # The sizes that the search varies: the starving width and length, which set the charging
    # current against the bias, and the main inverter's NMOS width, which sets the load
    variable free {w_starve l_starve w_main_n}
    # Both starving devices take their width from w_starve, the PMOS at p_ratio times it, and no
    # bias device does (rule R1). The main PMOS is main_ratio times the main NMOS. The bias and the
    # buffer keep ro_steal5's hand sizes.
    variable rules {
        l_min 0.15  p_ratio 1.5  main_ratio 2.0  r_length 39  l_bias 1.5  w_bias_n 3.0
        w_bias_p 7.5  w_buf2_n 0.42  w_buf2_p 0.84  w_buf3_n 0.84  w_buf3_p 1.68
    }
    # 8 x 4 x 3 = 96 points
    variable grid {
        w_starve {0.42 0.6 0.84 1.2 1.8 2.4 3.4 4.4}
        l_starve {0.5 1.0 2.0 4.0}
        w_main_n {0.42 0.84 1.25}
    }
}

# One stage. The enable stage swaps the main inverter for a NAND, whose enable device sits
# at the output so that the inner node rests at vss when disabled.
set starved::stage {
.subckt ${cell}_stage${suffix} in ${enport}out vbp vbn vdd vss
xmps p1 vbp vdd vdd $pmos w=${w_starve_p} l=${l_starve}
${main}xmns n1 vbn vss vss $nmos w=${w_starve} l=${l_starve}
.ends
}

# Netlist text of a whole block from a kit and the sizes of a sizes file
proc starved::render {kit given cell} {
    dict for {key value} $kit { set $key $value }
    dict for {key value} [shared::sizes starved $given] { set $key $value }
    set w_starve_p [shared::snap [expr {$p_ratio * $w_starve}] $grid]
    set w_main_p [shared::snap [expr {$main_ratio * $w_main_n}] $grid]
    return [shared::starved_block $starved::stage [shared::values]]
}
