# The parts that every style shares: the ring of five stages with stage 1 as the NAND for the
# enable, the resistor-referenced bias where a style has one, and the output buffer

namespace eval shared {}

# The ring. Where a style has a bias, it runs while en is low, so the NAND's fixed output
# settles every node at a rail.
set shared::ring {
.subckt ${cell} en out vdd vss
xstage1 ring5 en ring1 ${bias_nets}vdd vss ${cell}_stage_en
xstage2 ring1 ring2 ${bias_nets}vdd vss ${cell}_stage
xstage3 ring2 ring3 ${bias_nets}vdd vss ${cell}_stage
xstage4 ring3 ring4 ${bias_nets}vdd vss ${cell}_stage
xstage5 ring4 ring5 ${bias_nets}vdd vss ${cell}_stage
${bias}
* buffer: the first inverter copies a stage's main inverter, so its threshold is the ring's
${first}xmo2p buf2 buf1 vdd vdd $pmos w=${w_buf2_p} l=${l_min}
xmo2n buf2 buf1 vss vss $nmos w=${w_buf2_n} l=${l_min}
xmo3p out buf2 vdd vdd $pmos w=${w_buf3_p} l=${l_min}
xmo3n out buf2 vss vss $nmos w=${w_buf3_n} l=${l_min}
.ends
}

# xhigh resistor into a diode NMOS, mirrored to the PMOS side. The bias devices are longer
# than the starving devices, because their mismatch moves every stage at once.
set shared::bias {
* bias: xhigh resistor into a diode NMOS, mirrored to the PMOS side
xrbias vdd vbn vss $resistor l=${r_length}
xmbd vbn vbn vss vss $nmos w=${w_bias_n} l=${l_bias}
xmbm vbp vbn vss vss $nmos w=${w_bias_n} l=${l_bias}
xmbp vbp vbp vdd vdd $pmos w=${w_bias_p} l=${l_bias}
}

# The starved main path that the starved and stealing styles share: the main inverter, the
# NAND in its place in stage 1, and the buffer's copy of it
set shared::inverter {xmp out in p1 vdd $pmos w=${w_main_p} l=${l_min}
xmn out in n1 vss $nmos w=${w_main_n} l=${l_min}
}

set shared::nand {xmp out in p1 vdd $pmos w=${w_main_p} l=${l_min}
xmpe out en p1 vdd $pmos w=${w_main_p} l=${l_min}
xmne out en ne vss $nmos w=${w_main_n} l=${l_min}
xmn ne in n1 vss $nmos w=${w_main_n} l=${l_min}
}

set shared::first {xmos1 o1 vbp vdd vdd $pmos w=${w_starve_p} l=${l_starve}
xmo1p buf1 ring5 o1 vdd $pmos w=${w_main_p} l=${l_min}
xmo1n buf1 ring5 o2 vss $nmos w=${w_main_n} l=${l_min}
xmos2 o2 vbn vss vss $nmos w=${w_starve} l=${l_starve}
}

# A biased block from a stage template with the main path at ${main}, and the values of
# every size and kit name that the templates use
proc shared::starved_block {stage values} {
    dict for {key value} $values { set $key $value }
    set main [subst -nocommands $shared::inverter]
    set suffix ""
    set enport ""
    set text [subst -nocommands $stage]
    set main [subst -nocommands $shared::nand]
    set suffix _en
    set enport "en "
    append text [subst -nocommands $stage]
    set bias_nets "vbp vbn "
    set bias [subst -nocommands $shared::bias]
    set first [subst -nocommands $shared::first]
    append text [subst -nocommands $shared::ring]
    return $text
}

# The caller's variables as a dict, for a template's values
proc shared::values {} {
    set values {}
    foreach name [uplevel 1 {info locals}] {
        dict set values $name [uplevel 1 [list set $name]]
    }
    return $values
}

# Sizes of a block: the style's rules, with the sizes file's values over them. Every free
# size must be given; a name that is neither free nor ruled is refused.
proc shared::sizes {style given} {
    set free [set ${style}::free]
    set rules [set ${style}::rules]
    if {[llength $given] % 2} {
        error "sizes: the sizes of style $style are not name and value pairs"
    }
    set missing {}
    foreach name $free {
        if {![dict exists $given $name]} { lappend missing $name }
    }
    if {[llength $missing]} {
        error "sizes: style $style needs the free size [join $missing {, }]"
    }
    set unknown {}
    dict for {name value} $given {
        if {$name ni $free && ![dict exists $rules $name]} { lappend unknown $name }
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes: $name = '$value' is not a positive number"
        }
    }
    if {[llength $unknown]} {
        error "sizes: style $style has no size [join $unknown {, }]"
    }
    return [dict merge $rules $given]
}

# Every point of a style's search grid, as sizes dicts of its free sizes
proc shared::grid {style} {
    set points [list {}]
    foreach {name values} [set ${style}::grid] {
        set next {}
        foreach point $points {
            foreach value $values { lappend next [dict merge $point [list $name $value]] }
        }
        set points $next
    }
    return $points
}

proc shared::snap {value grid} {
    set steps [expr {round($value / $grid)}]
    return [format %.3f [expr {$steps * $grid}]]
}
