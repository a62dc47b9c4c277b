# Wiring capacitance of the nets of an extracted netlist, against each group's mean

namespace eval wiring {
    variable spread_pct 15
    variable ac_limit_pct 1.0
    variable frequency 1e3
}

proc wiring::options {argv} {
    variable spread_pct
    if {[llength $argv] % 2} {
        error "wiring: options come in pairs: $argv"
    }
    set options [dict create netlist "" groups {} spread $spread_pct check ""]
    foreach {name value} $argv {
        switch -- $name {
            --netlist { dict set options netlist $value }
            --nets { dict lappend options groups $value }
            --spread { dict set options spread $value }
            --check-ac { dict set options check $value }
            default { error "wiring: unknown option $name" }
        }
    }
    if {[dict get $options netlist] eq ""} {
        error "wiring: --netlist is missing"
    }
    if {![llength [dict get $options groups]]} {
        error "wiring: no --nets group"
    }
    foreach group [dict get $options groups] {
        if {[catch {llength $group} count] || $count < 2} {
            error "wiring: the group '$group' has fewer than two nets"
        }
        if {[llength [lsort -unique $group]] != $count} {
            error "wiring: the group '$group' names a net twice"
        }
    }
    set spread [dict get $options spread]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $spread] || $spread <= 0} {
        error "wiring: --spread wants a positive percentage, not '$spread'"
    }
    return $options
}

# The one subcircuit of an extracted netlist, which holds nothing but X, R and C elements
proc wiring::cell {circuit} {
    set path [dict get $circuit file]
    set cell ""
    set inside 0
    set outside ""
    foreach entry [dict get $circuit lines] {
        lassign $entry number line
        set where "$path line $number"
        switch -glob -- [string tolower [lindex [regexp -inline {^\S+} $line] 0]] {
            .subckt {
                if {$cell ne ""} {
                    error "wiring: $where opens a second subcircuit"
                }
                set cell [lindex [netlist::subcircuits $circuit] 0]
                set inside 1
            }
            .ends {
                set inside 0
            }
            x* {}
            r* - c* {
                if {!$inside && $outside eq ""} {
                    set outside "wiring: $where lies outside the subcircuit: $line"
                }
            }
            default {
                error "wiring: $where is not a comment, subcircuit line or X, R or C element: $line"
            }
        }
    }
    if {$cell eq ""} {
        error "wiring: $path has no .subckt"
    }
    if {$outside ne ""} {
        error $outside
    }

    # every R and C value must read, though the sums use only the capacitors
    netlist::passives $circuit $cell {r c}
    return $cell
}

# Report lines of every group and the misses, each naming its net
proc wiring::table {loads groups spread} {
    set width 4
    foreach group $groups {
        foreach net $group {
            set width [expr {max($width, [string length $net])}]
        }
    }
    set lines {}
    set misses {}
    foreach group $groups {
        set sum 0.0
        foreach net $group {
            set sum [expr {$sum + [dict get $loads $net]}]
        }
        set mean [expr {$sum / [llength $group]}]
        if {$mean <= 0} {
            error "wiring: the group '$group' carries no wiring capacitance"
        }
        if {[llength $lines]} {
            lappend lines ""
        }
        foreach net $group {
            set farads [dict get $loads $net]
            set pct [expr {($farads - $mean) / $mean * 100.0}]
            lappend lines [format "%-*s %9.2f fF %+7.1f %%" $width $net [expr {$farads * 1e15}] $pct]
            if {abs($pct) > $spread} {
                set side [expr {$pct > 0 ? "above" : "below"}]
                lappend misses [format "%s is %.1f %% %s its group's mean, outside %s %%" $net [expr {abs($pct)}] $side $spread]
            }
        }
        lappend lines [format "%-*s %9.2f fF" $width mean [expr {$mean * 1e15}]]
    }
    return [list $lines $misses]
}

# AC deck for one net: the wiring R and C alone, every other node grounded and 1 A driven
# into the net's named piece, so the capacitance is 1 / (2 pi f |v|)
proc wiring::ac_deck {circuit cell net} {
    variable frequency
    set owners [netlist::owners $circuit $cell [list $net]]
    if {![dict exists $owners $net]} {
        error "wiring: net $net has pieces but none named $net"
    }
    set lines [list "* wiring capacitance of $net, 1 A AC into the net"]

    # The net has no DC path to ground, so every node gets a 1e15 Ohm shunt to keep the
    # operating point regular. ngspice 45 leaves the shunt out of the AC matrix (a 1e6 Ohm
    # shunt left a 1 fF chain at 1.000000 fF), and if it did not, a net of a hundred pieces
    # and 1 fF would read about 0.01 % high.
    lappend lines ".option klu rshunt=1e15"

    foreach kind {r c} {
        foreach element [netlist::passives $circuit $cell $kind] {
            lassign $element name first second text
            set ends {}
            foreach node [list $first $second] {
                lappend ends [expr {[dict exists $owners $node] ? $node : 0}]
            }
            if {$ends eq {0 0}} { continue }
            lappend lines "$name [join $ends] $text"
        }
    }
    lappend lines "iwiring 0 $net dc 0 ac 1" ".ac lin 1 $frequency $frequency"
    lappend lines ".control" "run"
    lappend lines "let wiring_farads = 1 / (2 * pi * $frequency * mag(v($net)))"
    lappend lines "print wiring_farads" ".endc" ".end"
    return [join $lines \n]
}

# Each net's sum against ngspice, one run folder a net under dir: net, sum, ngspice and
# their difference in percent of the ngspice figure
proc wiring::ac_check {circuit cell loads nets dir} {
    set rows {}
    foreach net $nets {
        set figures [ngspice::run [file join $dir $net] [wiring::ac_deck $circuit $cell $net]]
        if {![dict exists $figures wiring_farads]} {
            error "wiring: the AC run of $net prints no wiring_farads"
        }
        set simulated [dict get $figures wiring_farads]
        set sum [dict get $loads $net]
        lappend rows [list $net $sum $simulated [expr {abs($sum - $simulated) / $simulated * 100.0}]]
    }
    return $rows
}

proc wiring::main {argv} {
    variable ac_limit_pct
    set options [wiring::options $argv]
    set groups [dict get $options groups]
    set spread [dict get $options spread]
    set circuit [netlist::read [dict get $options netlist]]
    set cell [wiring::cell $circuit]
    set nets {}
    foreach net [concat {*}$groups] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set loads [netlist::capacitance $circuit $cell $nets]
    lassign [wiring::table $loads $groups $spread] lines misses
    puts [join $lines \n]
    set status 0
    if {[llength $misses]} {
        puts ""
        puts [join $misses \n]
        set status 1
    }

    # ngspice second opinion
    if {[dict get $options check] ne ""} {
        puts ""
        set width [tcl::mathfunc::max 4 {*}[lmap net $nets {string length $net}]]
        puts [format "%-*s %9s %9s %9s" $width net "sum fF" "AC fF" differ]
        foreach row [wiring::ac_check $circuit $cell $loads $nets [dict get $options check]] {
            lassign $row net sum simulated pct
            puts [format "%-*s %9.3f %9.3f %7.4f %%" $width $net [expr {$sum * 1e15}] [expr {$simulated * 1e15}] $pct]
            if {$pct > $ac_limit_pct} {
                puts "$net: the sum differs from ngspice by [format %.3f $pct] %, more than $ac_limit_pct %"
                set status 1
            }
        }
    }
    return $status
}
