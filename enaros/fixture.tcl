# Stage fixtures: one stage held where its output crosses the next stage's threshold

namespace eval fixture {}

# One stage's deck: the stage held at its terminals' voltages, its output forced to the
# threshold by vforce, and the current through vforce turned into a voltage by a 1 Ohm CCVS
proc fixture::deck {header schematic subckt terminals out forced caps} {
    set ports [netlist::ports [netlist::read $schematic] $subckt]
    if {"in" ni $ports || "out" ni $ports} {
        error "fixture: $subckt has no ports in and out"
    }
    set nodes {}
    set sources {}
    foreach port $ports {
        if {$port eq "out"} {
            lappend nodes nout
        } elseif {$port eq "vss"} {
            lappend nodes 0
        } else {
            if {![dict exists $terminals $port]} {
                error "fixture: no voltage for port $port of $subckt"
            }
            set ac [expr {$port eq "in" ? " ac 1" : ""}]
            lappend nodes n$port
            lappend sources "v$port n$port 0 dc [dict get $terminals $port]$ac"
        }
    }
    set lines [list "* fixture of $subckt" ".include \"[file normalize $header]\"" ".include \"[file normalize $schematic]\""]
    lappend lines "xs [join $nodes] $subckt" {*}$sources
    lappend lines "vforce nout 0 dc $out" "hsense sense 0 vforce 1"
    dict for {node volts} $forced {
        lappend lines "vforce_$node xs.$node 0 dc $volts"
    }
    dict for {node farads} $caps {
        if {$node eq "out"} {
            lappend lines "cnode_out nout 0 $farads"
        } else {
            lappend lines "cnode_$node xs.$node 0 $farads"
        }
    }
    lappend lines ".control" "set num_threads=1" "op" "let inet = i(vforce)" "print inet"
    lappend lines "noise v(sense) vin dec 20 1k 100g 1" "setplot noise1" "set filetype=ascii" "write noise.raw"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# I_net (A, positive into the output node) and the white floor of the output current's density
proc fixture::measure {folder header schematic subckt terminals out {forced {}} {caps {}}} {
    set deck [fixture::deck $header $schematic $subckt $terminals $out $forced $caps]
    set figures [ngspice::run $folder $deck SPARSE]
    if {![dict exists $figures inet]} {
        error "fixture: the operating point in $folder printed no current"
    }
    # i(vforce) flows from nout through the source, so it is the stage's current into the node
    set current [dict get $figures inet]
    lassign [noise::spectrum [noise::read_raw [file join $folder noise.raw]]] freqs total flicker
    lassign [noise::floor $freqs [noise::white $total $flicker]] density from to
    return [dict create current $current density $density from $from to $to]
}

# A stage's switching threshold: the input where the output equals it, its switch held off
proc fixture::threshold {folder header schematic subckt terminals {forced {}}} {
    set ports [netlist::ports [netlist::read $schematic] $subckt]
    set nodes {}
    set sources {}
    foreach port $ports {
        switch -- $port {
            in { lappend nodes nin }
            out { lappend nodes nout }
            vss { lappend nodes 0 }
            default {
                if {![dict exists $terminals $port]} {
                    error "fixture: no voltage for port $port of $subckt"
                }
                lappend nodes n$port
                lappend sources "v$port n$port 0 dc [dict get $terminals $port]"
            }
        }
    }
    set supply [dict get $terminals vdd]
    set lines [list "* threshold of $subckt" ".include \"[file normalize $header]\"" ".include \"[file normalize $schematic]\""]
    lappend lines "xs [join $nodes] $subckt" {*}$sources "vin nin 0 dc 0"
    dict for {node volts} $forced {
        lappend lines "vforce_$node xs.$node 0 dc $volts"
    }
    lappend lines ".option klu" ".control" "set num_threads=1" "dc vin 0 $supply 1m" \
        "let gap = v(nout) - v(nin)" "meas dc threshold find v(nin) when gap=0" ".endc" ".end"
    set figures [ngspice::run $folder [join $lines \n]]
    if {![dict exists $figures threshold]} {
        error "fixture: the sweep in $folder found no threshold"
    }
    return [dict get $figures threshold]
}
