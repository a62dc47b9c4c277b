# Disabled state of a ring: every node at a rail and only the bias current drawn

namespace eval disabled {
    # a node this far from its rail, as a share of vdd, is off its rail
    variable level_pct 5.0
    # leakage allowance on top of the bias current
    variable current_margin 1.10
}

# Operating point with en low on the schematic, where the bias devices can be probed
proc disabled::bias_deck {models corner netlist cell} {
    set lines [list "* disabled operating point of $cell"]
    lappend lines {*}[ngspice::header $models $corner $netlist]
    lappend lines "xdut en out vdd 0 $cell" "vdd vdd 0 {vdd}" "ven en 0 0" "cload out 0 20f" ".option klu"
    set device {@m.xdut.%s.msky130_fd_pr__nfet_01v8[id]}
    lappend lines ".control" "save i(vdd) v(xdut.vbn)" "op"
    lappend lines "let ibias_ua = 1e6 * ([format $device xmbd] + [format $device xmbm])"
    lappend lines "let idd_ua = -1e6 * i(vdd)"
    lappend lines "let vbn = v(xdut.vbn)"
    lappend lines "print ibias_ua idd_ua vbn" ".endc" ".end"
    return [join $lines \n]
}

# Startup figures of one corner, from the run log of the startup bench
proc disabled::figures {log} {
    if {![file exists $log]} {
        error "disabled: no startup run log $log"
    }
    set found [ngspice::figures [ngspice::slurp $log]]
    foreach name {idd_off_ua off_level_pct idd_stop_ua stop_level_pct} {
        if {![dict exists $found $name]} {
            error "disabled: $log prints no $name"
        }
    }
    return $found
}

# Misses of one corner, as text lines; an empty list is a pass
proc disabled::judge {name figures ibias} {
    variable level_pct
    variable current_margin
    if {![string is double -strict $ibias] || $ibias <= 0} {
        error "disabled: corner $name has no bias current"
    }
    set misses {}
    foreach figure {off_level_pct stop_level_pct} {
        set value [dict get $figures $figure]
        if {$value > $level_pct} {
            lappend misses "$name: $figure = $value, a node is off its rail (limit $level_pct)"
        }
    }
    set limit [expr {$current_margin * $ibias}]
    foreach figure {idd_off_ua idd_stop_ua} {
        set value [dict get $figures $figure]
        if {$value > $limit} {
            lappend misses "$name: $figure = $value uA, more than the bias current $ibias uA allows ([format %.3f $limit])"
        }
    }
    return $misses
}
