# Stage fixtures: one stage held where its output crosses the next stage's threshold

namespace eval fixture {}

# Ports of a subcircuit, continuation lines included
proc fixture::ports {text subckt} {
    set lines [fixture::joined $text]
    foreach line $lines {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $subckt} {
            set ports {}
            foreach word [lrange $line 2 end] {
                if {[string first = $word] >= 0} { break }
                lappend ports $word
            }
            return $ports
        }
    }
    error "fixture: no subcircuit $subckt"
}

# Netlist lines with '+' continuations joined and comments dropped
proc fixture::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Element lines between .subckt NAME and its .ends
proc fixture::body {text subckt} {
    set inside 0
    set found 0
    set body {}
    foreach line [fixture::joined $text] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq $subckt}]
            if {$inside} { set found 1 }
            continue
        }
        if {$word eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} { lappend body $line }
    }
    if {!$found} {
        error "fixture: no subcircuit $subckt"
    }
    return $body
}

# Every node name that an element line of the subcircuit names (model and parameters left out)
proc fixture::nodes {text subckt} {
    set nodes [dict create]
    foreach line [fixture::body $text $subckt] {
        set kind [string tolower [string index $line 0]]
        if {$kind eq "."} { continue }
        set words {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend words $word
        }
        switch -- $kind {
            x { set words [lrange $words 0 end-1] }
            m { set words [lrange $words 0 3] }
            r - c - l - v - i { set words [lrange $words 0 1] }
        }
        foreach word $words { dict set nodes $word 1 }
    }
    return [dict keys $nodes]
}

# SPICE number with its scale suffix
proc fixture::number {word} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $word -> value suffix]} {
        error "fixture: unreadable number '$word'"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$value * $factor}]
}

# Capacitance on each net of a flat netlist, in farads, every piece (NET__*) summed under its
# net and a capacitor between two nets counted on both
proc fixture::net_caps {text subckt} {
    set caps [dict create]
    foreach line [fixture::body $text $subckt] {
        if {![string equal -nocase [string index $line 0] c]} { continue }
        if {[llength $line] < 4} {
            error "fixture: unreadable capacitor '$line'"
        }
        set value [fixture::number [lindex $line 3]]
        set nets [lmap node [lrange $line 1 2] { regsub {__.*$} $node {} }]
        # a capacitor between two pieces of one net loads nothing
        if {[lindex $nets 0] eq [lindex $nets 1]} { continue }
        foreach net $nets {
            if {$net in {0 vss gnd}} { continue }
            set before [expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0}]
            dict set caps $net [expr {$before + $value}]
        }
    }
    return $caps
}

# One stage's deck: the stage held at its terminals' voltages, its output forced to the
# threshold by vforce, and the current through vforce turned into a voltage by a 1 Ohm CCVS
proc fixture::deck {header schematic subckt terminals out forced caps} {
    set text [ngspice::slurp $schematic]
    set ports [fixture::ports $text $subckt]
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
    set text [ngspice::slurp $schematic]
    set ports [fixture::ports $text $subckt]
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
