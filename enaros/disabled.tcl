# Disabled state of a ring: every node at a rail and only the bias current and the devices'
# off current drawn

namespace eval disabled {
    # a node this far from its rail, as a share of vdd, is off its rail
    variable level_pct 5.0
    # allowance on top of the bias current and the schematic's off current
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

# Misses of one corner, as text lines; an empty list is a pass. The off current is the
# schematic's disabled supply current less its bias current. At 125 C on fast devices it
# is a third of the bias current, and the extracted layout adds almost nothing to it.
proc disabled::judge {name figures ibias {off_current 0}} {
    variable level_pct
    variable current_margin
    if {![string is double -strict $ibias] || $ibias <= 0} {
        error "disabled: corner $name has no bias current"
    }
    if {![string is double -strict $off_current]} {
        error "disabled: corner $name has no off current"
    }
    # the probe's rounding can leave the supply a few nanoamperes under the bias branches
    set off_current [expr {max(0.0, $off_current)}]
    set misses {}
    foreach figure {off_level_pct stop_level_pct} {
        set value [dict get $figures $figure]
        if {$value > $level_pct} {
            lappend misses "$name: $figure = $value, a node is off its rail (limit $level_pct)"
        }
    }
    set limit [expr {$current_margin * $ibias + $off_current}]
    foreach figure {idd_off_ua idd_stop_ua} {
        set value [dict get $figures $figure]
        if {$value > $limit} {
            lappend misses "$name: $figure = $value uA, more than the bias current $ibias uA and the off current [format %.3f $off_current] uA allow ([format %.3f $limit])"
        }
    }
    return $misses
}
