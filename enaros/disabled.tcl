# Disabled state of a ring: every node at a rail and only the bias current and the devices'
# off current drawn

namespace eval disabled {
    # a node this far from its rail, as a share of vdd, is off its rail
    variable level_pct 5.0
    # allowance on top of the bias current and the schematic's off current
    variable current_margin 1.10

    # the diode and mirror devices of the bias branches
    variable bias_devices {xmbd xmbm}
}

# The bias devices that the cell holds. A style without a bias, such as the inverter ring,
# holds none, and its bias current is zero.
proc disabled::bias_devices {netlist cell} {
    variable bias_devices
    set names {}
    foreach element [netlist::elements [netlist::read $netlist] $cell] {
        lappend names [string tolower [lindex $element 0]]
    }
    set found {}
    foreach device $bias_devices {
        if {$device in $names} {
            lappend found $device
        }
    }
    if {[llength $found] && [llength $found] != [llength $bias_devices]} {
        error "disabled: $cell in $netlist holds [join $found] but not all of the bias devices $bias_devices"
    }
    return $found
}

# Operating point with en low on the schematic, where the bias devices can be probed
proc disabled::bias_deck {models corner netlist cell} {
    set devices [disabled::bias_devices $netlist $cell]
    set lines [list "* disabled operating point of $cell"]
    lappend lines {*}[ngspice::header $models $corner $netlist]
    lappend lines "xdut en out vdd 0 $cell" "vdd vdd 0 {vdd}" "ven en 0 0" "cload out 0 20f" ".option klu"
    lappend lines ".control"
    if {[llength $devices]} {
        set currents [lmap device $devices {format {@m.xdut.%s.msky130_fd_pr__nfet_01v8[id]} $device}]
        lappend lines "save i(vdd) v(xdut.vbn)" "op"
        lappend lines "let ibias_ua = 1e6 * ([join $currents { + }])"
        lappend lines "let idd_ua = -1e6 * i(vdd)"
        lappend lines "let vbn = v(xdut.vbn)"
        lappend lines "print ibias_ua idd_ua vbn"
    } else {
        lappend lines "save i(vdd)" "op"
        lappend lines "let ibias_ua = 0"
        lappend lines "let idd_ua = -1e6 * i(vdd)"
        lappend lines "print ibias_ua idd_ua"
    }
    lappend lines ".endc" ".end"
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
# Devices are the bias devices that the netlist holds. A block without them must show a
# bias current of zero, and its limit is the off current alone.
proc disabled::judge {name figures ibias {off_current 0} {devices {xmbd xmbm}}} {
    variable level_pct
    variable current_margin
    if {[llength $devices]} {
        if {![string is double -strict $ibias] || $ibias <= 0} {
            error "disabled: corner $name has no bias current"
        }
    } elseif {![string is double -strict $ibias] || $ibias != 0} {
        error "disabled: corner $name has a bias current of '$ibias' uA, but the block has no bias devices"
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
