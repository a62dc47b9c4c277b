# The one reader of schematic and extracted SPICE netlists

namespace eval netlist {
    # Scale suffixes as ngspice 45 reads element values. A .param line reads mil as milli
    # instead, but we read element values only.
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # nodes of each element kind
    variable counts {m 4 r 2 c 2 l 2 v 2 i 2 e 4 g 4 f 2 h 2 b 2 d 2 k 0}
}

proc netlist::read {path} {
    if {[catch {open $path} file]} {
        error "netlist: $file"
    }
    set failed [catch {::read $file} text]
    close $file
    if {$failed} {
        error "netlist: cannot read $path: $text"
    }
    return [netlist::parse $text $path]
}

# Logical lines as {number line} pairs, each with the number of its first physical line, and
# the span of each subcircuit among them. Nothing after .end counts.
proc netlist::parse {text {file "netlist text"}} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        # end-of-line comments as ngspice takes them: a semicolon, or a dollar sign between blanks
        regsub {;.*$} $line {} line
        regsub {\s\$(\s.*)?$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist: $file line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # subcircuit spans
    set kept {}
    set subcircuits [dict create]
    set open ""
    foreach entry $lines {
        lassign $entry number line
        switch -- [string tolower [lindex [regexp -inline {^\S+} $line] 0]] {
            .subckt {
                set words [netlist::words $file $entry]
                if {$open ne ""} {
                    error "netlist: $file line $number opens a subcircuit inside $open"
                }
                if {[llength $words] < 2} {
                    error "netlist: $file line $number names no subcircuit"
                }
                set open [string tolower [lindex $words 1]]
                if {[dict exists $subcircuits $open]} {
                    error "netlist: $file line $number defines subcircuit $open a second time"
                }
                set first [llength $kept]
            }
            .ends {
                if {$open eq ""} {
                    error "netlist: $file line $number ends no subcircuit"
                }
                dict set subcircuits $open [list $first [llength $kept]]
                set open ""
            }
            .end {
                break
            }
        }
        lappend kept $entry
    }
    if {$open ne ""} {
        error "netlist: $file has no .ends for subcircuit $open"
    }
    return [dict create file $file lines $kept subcircuits $subcircuits]
}

# Words of one line, with the spaces around each = dropped as ngspice drops them
proc netlist::words {file entry} {
    lassign $entry number line
    regsub -all {\s*=\s*} $line = line
    if {[catch {llength $line}]} {
        error "netlist: $file line $number is not a SPICE line: $line"
    }
    return $line
}

# Subcircuit names, in lower case as ngspice keeps them
proc netlist::subcircuits {circuit} {
    dict keys [dict get $circuit subcircuits]
}

proc netlist::span {circuit subckt} {
    set name [string tolower $subckt]
    if {![dict exists $circuit subcircuits $name]} {
        error "netlist: no subcircuit $subckt in [dict get $circuit file]"
    }
    return [dict get $circuit subcircuits $name]
}

# The {number line} pairs between .subckt and .ends
proc netlist::body {circuit subckt} {
    lassign [netlist::span $circuit $subckt] first last
    lrange [dict get $circuit lines] $first+1 $last-1
}

proc netlist::ports {circuit subckt} {
    set first [lindex [netlist::span $circuit $subckt] 0]
    set ports {}
    set entry [lindex [dict get $circuit lines] $first]
    foreach word [lrange [netlist::words [dict get $circuit file] $entry] 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} { break }
        lappend ports $word
    }
    return $ports
}

# One element as its name, its nodes and the words after them. Nodes run to the first
# key=value, less the subcircuit of an X line, or to the count of nodes of the kind. The
# words after the nodes start with an X line's subcircuit, an M line's model and an R, C
# or L line's value.
proc netlist::element {file entry} {
    variable counts
    set words [netlist::words $file $entry]
    set number [lindex $entry 0]
    set kind [string tolower [string index [lindex $words 0] 0]]
    set fields {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} { break }
        lappend fields $word
    }
    if {$kind eq "x"} {
        if {![llength $fields]} {
            error "netlist: $file line $number names no subcircuit: $words"
        }
        set count [expr {[llength $fields] - 1}]
    } elseif {[dict exists $counts $kind]} {
        set count [dict get $counts $kind]
        if {[llength $fields] < $count} {
            error "netlist: $file line $number has fewer than $count nodes: $words"
        }
    } else {
        set count [llength $fields]
    }
    return [list [lindex $words 0] [lrange $fields 0 $count-1] [lrange $words $count+1 end]]
}

# Elements of a subcircuit, dot lines left out
proc netlist::elements {circuit subckt} {
    set file [dict get $circuit file]
    set elements {}
    foreach entry [netlist::body $circuit $subckt] {
        if {[string index [lindex $entry 1] 0] ne "."} {
            lappend elements [netlist::element $file $entry]
        }
    }
    return $elements
}

# Every node that an element of the subcircuit names, in the order first named
proc netlist::nodes {circuit subckt} {
    set nodes [dict create]
    foreach element [netlist::elements $circuit $subckt] {
        foreach node [lindex $element 1] {
            dict set nodes $node 1
        }
    }
    return [dict keys $nodes]
}

# X instances as name, nodes, subcircuit and a dict of parameters
proc netlist::instances {circuit subckt} {
    set file [dict get $circuit file]
    set instances {}
    foreach entry [netlist::body $circuit $subckt] {
        if {![string equal -nocase [string index [lindex $entry 1] 0] x]} { continue }
        lassign [netlist::element $file $entry] name nodes rest
        set params [dict create]
        foreach word [lrange $rest 1 end] {
            if {[string equal -nocase $word params:]} { continue }
            set split [string first = $word]
            if {$split < 0} {
                error "netlist: $file line [lindex $entry 0] has '$word' among its parameters"
            }
            dict set params [string range $word 0 $split-1] [string range $word $split+1 end]
        }
        lappend instances [list $name $nodes [lindex $rest 0] $params]
    }
    return $instances
}

# R, C or L elements of the given kinds as name, node, node, value as written and value
proc netlist::passives {circuit subckt kinds} {
    set file [dict get $circuit file]
    set passives {}
    foreach entry [netlist::body $circuit $subckt] {
        lassign $entry number line
        if {[string tolower [string index $line 0]] ni $kinds} { continue }
        lassign [netlist::element $file $entry] name nodes rest
        set text [lindex $rest 0]
        if {$text eq "" || [string first = $text] >= 0} {
            error "netlist: $file line $number has no value: $line"
        }
        if {[catch {netlist::value $text} value]} {
            error "netlist: $file line $number has a value that is $value"
        }
        lappend passives [list $name {*}$nodes $text $value]
    }
    return $passives
}

# A SPICE number with a scale suffix in either case and any unit letters after it (1.5fF,
# 2Meg, 100ohm). Letters that start with no suffix scale by 1, as in ngspice.
proc netlist::value {word} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $word -> number letters]} {
        error "not a number: '$word'"
    }
    # Leading zeros go, since Tcl 8.6 reads 010 as octal
    regsub {^([-+]?)0+(?=[0-9])} $number {\1} number
    set letters [string tolower $letters]
    foreach {suffix scale} $scales {
        if {[string match $suffix* $letters]} {
            return [expr {$number * $scale}]
        }
    }
    return [expr {$number * 1.0}]
}

# The listed net that owns each node or port of the subcircuit. A node is a piece of a net
# when it is the net or starts with NET__, and a node that matches two listed nets goes to
# the longer name.
proc netlist::owners {circuit subckt nets} {
    set nodes [lsort -unique [concat [netlist::ports $circuit $subckt] [netlist::nodes $circuit $subckt]]]
    set owners [dict create]
    foreach entry [lsort -integer -index 0 [lmap net [lsort -unique $nets] {list [string length $net] $net}]] {
        set net [lindex $entry 1]
        set prefix ${net}__
        set found 0
        foreach node $nodes {
            if {$node eq $net || [string equal -length [string length $prefix] $prefix $node]} {
                dict set owners $node $net
                set found 1
            }
        }
        if {!$found} {
            error "netlist: net $net has no piece in subcircuit $subckt of [dict get $circuit file]"
        }
    }
    return $owners
}

# Capacitance of each listed net in farads. A capacitor counts once on each listed net it
# touches, and not at all when both ends are pieces of one net.
proc netlist::capacitance {circuit subckt nets} {
    set owners [netlist::owners $circuit $subckt $nets]
    set sums [dict create]
    foreach net $nets {
        dict set sums $net 0.0
    }
    foreach capacitor [netlist::passives $circuit $subckt c] {
        lassign $capacitor name first second text value
        set touched {}
        foreach node [list $first $second] {
            if {[dict exists $owners $node]} {
                lappend touched [dict get $owners $node]
            }
        }
        if {[llength $touched] == 2 && [lindex $touched 0] eq [lindex $touched 1]} { continue }
        foreach net $touched {
            dict set sums $net [expr {[dict get $sums $net] + $value}]
        }
    }
    return $sums
}
