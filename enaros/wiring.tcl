# Wiring capacitance of the nets of an extracted netlist, against each group's mean

namespace eval wiring {
    variable spread_pct 15
    variable ac_limit_pct 1.0
    variable frequency 1e3
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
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

# SPICE number: a scale suffix, then any unit letters (1.5f, 1.2fF, 2meg, 100ohm)
proc wiring::value {word} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $word -> number letters]} {
        error "not a number: '$word'"
    }
    set letters [string tolower $letters]
    set scale 1.0
    foreach suffix {meg mil} {
        if {[string match $suffix* $letters]} {
            return [expr {$number * [dict get $scales $suffix]}]
        }
    }
    set first [string index $letters 0]
    if {$first ne "" && [dict exists $scales $first]} {
        set scale [dict get $scales $first]
    }
    return [expr {$number * $scale}]
}

# Netlist lines with their line numbers, continuations joined and comments dropped
proc wiring::joined {path text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "wiring: $path line $number continues nothing"
            }
            lassign [lindex $lines end] first previous
            lset lines end [list $first "$previous [string range $line 1 end]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# The subcircuit of a netlist: its name, every node it names, and its R and C elements
# as lists of name, node, node, value text and value
proc wiring::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "wiring: no readable netlist $path"
    }
    if {[catch {ngspice::slurp $path} text]} {
        error "wiring: cannot read $path: $text"
    }
    set circuit [dict create name "" nodes {} resistors {} capacitors {}]
    set inside 0
    set outside ""
    foreach entry [wiring::joined $path $text] {
        lassign $entry number line
        if {[catch {llength $line} count]} {
            error "wiring: $path line $number is not a SPICE line: $line"
        }
        set where "$path line $number"
        set word [string tolower [lindex $line 0]]
        switch -glob -- $word {
            .subckt {
                if {[dict get $circuit name] ne ""} {
                    error "wiring: $where opens a second subcircuit"
                }
                if {$count < 2} {
                    error "wiring: $where names no subcircuit"
                }
                dict set circuit name [lindex $line 1]
                foreach port [lrange $line 2 end] {
                    if {[string first = $port] >= 0} { break }
                    dict set circuit nodes $port 1
                }
                set inside 1
            }
            .ends {
                set inside 0
            }
            .end {
                break
            }
            x* {
                set words {}
                foreach field [lrange $line 1 end] {
                    if {[string first = $field] >= 0} { break }
                    lappend words $field
                }
                foreach node [lrange $words 0 end-1] {
                    dict set circuit nodes $node 1
                }
            }
            r* - c* {
                if {$count < 4} {
                    error "wiring: $where has fewer than four fields: $line"
                }
                if {!$inside} {
                    if {$outside eq ""} {
                        set outside "wiring: $where lies outside the subcircuit: $line"
                    }
                    continue
                }
                lassign $line name first second text
                if {[catch {wiring::value $text} value]} {
                    error "wiring: $where has a value that is $value"
                }
                foreach node [list $first $second] {
                    dict set circuit nodes $node 1
                }
                set kind [expr {[string match r* $word] ? "resistors" : "capacitors"}]
                dict lappend circuit $kind [list $name $first $second $text $value]
            }
            default {
                error "wiring: $where is not a comment, subcircuit line or X, R or C element: $line"
            }
        }
    }
    if {[dict get $circuit name] eq ""} {
        error "wiring: $path has no .subckt"
    }
    if {$outside ne ""} {
        error $outside
    }
    return $circuit
}

# The listed net that owns each node: the net itself or a piece NET__something. A node
# that matches two listed nets goes to the longer name.
proc wiring::owners {circuit nets} {
    set owners [dict create]
    foreach entry [lsort -integer -index 0 [lmap net $nets {list [string length $net] $net}]] {
        set net [lindex $entry 1]
        set prefix ${net}__
        set found 0
        foreach node [dict keys [dict get $circuit nodes]] {
            if {$node eq $net || [string equal -length [string length $prefix] $prefix $node]} {
                dict set owners $node $net
                set found 1
            }
        }
        if {!$found} {
            error "wiring: net $net has no piece in the netlist"
        }
    }
    return $owners
}

# Wiring capacitance of each net in farads. A capacitor counts once on each listed net it
# touches, and not at all when both ends are pieces of one net.
proc wiring::loads {circuit nets} {
    set owners [wiring::owners $circuit $nets]
    set loads [dict create]
    foreach net $nets {
        dict set loads $net 0.0
    }
    foreach element [dict get $circuit capacitors] {
        lassign $element name first second text value
        set touched {}
        foreach node [list $first $second] {
            if {[dict exists $owners $node]} {
                lappend touched [dict get $owners $node]
            }
        }
        if {[llength $touched] == 2 && [lindex $touched 0] eq [lindex $touched 1]} {
            continue
        }
        foreach net $touched {
            dict set loads $net [expr {[dict get $loads $net] + $value}]
        }
    }
    return $loads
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
proc wiring::ac_deck {circuit net} {
    variable frequency
    set owners [wiring::owners $circuit [list $net]]
    if {![dict exists [dict get $circuit nodes] $net]} {
        error "wiring: net $net has pieces but none named $net"
    }
    set lines [list "* wiring capacitance of $net, 1 A AC into the net"]

    # The net has no DC path to ground, so every node gets a 1e15 Ohm shunt to keep the
    # operating point regular. ngspice 45 leaves the shunt out of the AC matrix (a 1e6 Ohm
    # shunt left a 1 fF chain at 1.000000 fF), and if it did not, a net of a hundred pieces
    # and 1 fF would read about 0.01 % high.
    lappend lines ".option klu rshunt=1e15"

    foreach kind {resistors capacitors} {
        foreach element [dict get $circuit $kind] {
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
proc wiring::ac_check {circuit loads nets dir} {
    set rows {}
    foreach net $nets {
        set figures [ngspice::run [file join $dir $net] [wiring::ac_deck $circuit $net]]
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
    set circuit [wiring::read [dict get $options netlist]]
    set nets {}
    foreach net [concat {*}$groups] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set loads [wiring::loads $circuit $nets]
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
        foreach row [wiring::ac_check $circuit $loads $nets [dict get $options check]] {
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
