# Disabled state of a ring: every node at a rail and only the bias current and the devices'
# off current drawn

namespace eval disabled {
    # a node this far from its rail, as a share of vdd, is off its rail
    variable level_pct 5.0
    # allowance on the bias current and the schematic's off current together
    variable current_margin 1.10
    # and a nanoampere (in uA) over both, for a cold block that draws picoamperes
    variable current_floor 0.001

    # the diode and mirror devices of the bias branches
    variable bias_devices {xmbd xmbm}
}

# The bias devices that the cell holds. A style without a bias, such as the inverter ring,
# holds none, and its bias current is zero.
proc disabled::bias_devices {netlist cell} {
    variable bias_devices
    set circuit [netlist::read $netlist]
    set names {}
    foreach element [netlist::elements $circuit $cell] {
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

    # bias lines with none of the named devices would be judged as a block without a bias
    set lines [lsearch -all -inline -regexp [netlist::nodes $circuit $cell] {^vb[np]$}]
    if {![llength $found] && [llength $lines]} {
        error "disabled: $cell in $netlist has the bias lines [join $lines] but none of the bias devices $bias_devices"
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
# is a third of the bias current. The margin covers both, because a block without bias
# devices draws its off current alone, and its extracted layout leaked about 3 % more than
# its schematic (6.19 against 6.00 nA at ss_hot on ro_inv5). At -40 C that block draws about
# 0.1 nA, and 100 ns after a stop still 0.13 nA, so a nanoampere is allowed on top. A path
# that holds a node off its rail draws microamperes.
proc disabled::judge {name figures ibias {off_current 0} {devices {xmbd xmbm}}} {
    variable level_pct
    variable current_margin
    variable current_floor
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
    set limit [expr {$current_margin * ($ibias + $off_current) + $current_floor}]
    foreach figure {idd_off_ua idd_stop_ua} {
        set value [dict get $figures $figure]
        if {$value > $limit} {
            lappend misses "$name: $figure = $value uA, more than the bias current $ibias uA and the off current [format %.3f $off_current] uA allow ([format %.4g $limit])"
        }
    }
    return $misses
}
