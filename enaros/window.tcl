#!/usr/bin/env tclsh
# Steal window of every ro_steal5 stage against the next stage's threshold, from the window bench's tables
# usage: tclsh enaros/window.tcl [FOLDER]   (default $SIGNOFF_DIR)

source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval window {
    variable stages 5
    variable settle 3

    # stage: sweep file, forced input, output
    variable sweeps {
        1 {sweep5.txt ring5 ring1}
        2 {sweep13.txt ring1 ring2}
        3 {sweep24.txt ring2 ring3}
        4 {sweep13.txt ring3 ring4}
        5 {sweep24.txt ring4 ring5}
    }
}

proc window::column {table node path} {
    set flat xdut.[string map {. _} [string range $node 5 end]]
    foreach name [list $node v($node) $flat v($flat)] {
        if {[lsearch -exact [dict get $table names] $name] >= 0} {
            return [dict get $table $name]
        }
    }
    error "[file tail $path] has no column for $node (the netlist may lack it)"
}

proc window::scale {table} {
    return [dict get $table [lindex [dict get $table names] 0]]
}

# Full edges: sample ranges from the last sample at the far 10 % level to the first at the
# near 90 % one, each with its direction and the time of its first vdd/2 crossing that way
proc window::edges {times values supply} {
    set low [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]
    set half [expr {0.5 * $supply}]
    set state ""
    set edges {}
    set index 0
    foreach value $values {
        if {$value <= $low} {
            if {$state eq "high"} {
                lappend edges [list -1 $last $index]
            }
            set state low
            set last $index
        } elseif {$value >= $high} {
            if {$state eq "low"} {
                lappend edges [list 1 $last $index]
            }
            set state high
            set last $index
        }
        incr index
    }

    set timed {}
    foreach edge $edges {
        lassign $edge direction first final
        foreach crossing [wave::crossings [lrange $times $first $final] [lrange $values $first $final] $half] {
            if {[lindex $crossing 1] == $direction} {
                lappend timed [list $direction $first $final [lindex $crossing 0]]
                break
            }
        }
    }
    return $timed
}

# Input voltage of a sweep where the output meets it; exactly one crossing is accepted
proc window::threshold {inputs outputs} {
    set differences {}
    foreach input $inputs output $outputs {
        lappend differences [expr {$output - $input}]
    }
    set found {}
    foreach crossing [wave::crossings $inputs $differences 0.0] {
        lappend found [lindex $crossing 0]
    }
    if {[llength $found] == 0} {
        error "no crossing of output and input"
    }
    if {[llength $found] > 1} {
        set volts {}
        foreach value $found {
            lappend volts [format %.4f $value]
        }
        error "[llength $found] crossings of output and input, at [join $volts {, }] V"
    }
    return [lindex $found 0]
}

# Crossings of a level inside one edge, in the edge's own direction
proc window::passes {times values edge level} {
    lassign $edge direction first final
    set count 0
    foreach crossing [wave::crossings [lrange $times $first $final] [lrange $values $first $final] $level] {
        if {[lindex $crossing 1] == $direction} {
            incr count
        }
    }
    return $count
}

proc window::ns {time} {
    format "%.3f ns" [expr {$time * 1e9}]
}

# Margins and recrossings of one stage's output against the next stage's threshold
proc window::stage {stage times ring vc threshold supply start} {
    set half [expr {0.5 * $supply}]
    set all [window::edges $times $ring $supply]
    set falls {}
    foreach edge $all {
        if {[lindex $edge 0] < 0} {
            lappend falls [lindex $edge 3]
        }
    }
    set switching [wave::crossings $times $vc $half]

    set opens {}
    set closes {}
    set recrossings {}
    foreach edge $all {
        lassign $edge direction first final time
        if {$time <= $start} {
            continue
        }
        set count [window::passes $times $ring $edge $threshold]
        if {$count == 0} {
            error "stage $stage: ring$stage does not cross [format %.1f [expr {1e3 * $threshold}]] mV\
                on its edge at [window::ns $time]"
        }
        lappend recrossings [list [expr {$count - 1}] $time]
        if {$direction < 0} {
            continue
        }

        # the cycle runs between the falling crossings either side of the edge
        set before ""
        set after ""
        foreach fall $falls {
            if {$fall < $time} {
                set before $fall
            } elseif {$after eq ""} {
                set after $fall
            }
        }
        if {$before eq "" || $after eq ""} {
            continue
        }
        set rises {}
        set drops {}
        foreach crossing $switching {
            lassign $crossing at way
            if {$at > $before && $at < $after} {
                if {$way > 0} {
                    lappend rises $at
                } else {
                    lappend drops $at
                }
            }
        }
        if {[llength $rises] == 0} {
            set from [expr {[lsearch -bisect -real $times $before] + 1}]
            set to [lsearch -bisect -real $times $after]
            set peak [tcl::mathfunc::max {*}[lrange $vc $from $to]]
            error [format "stage %d: the window never opens on the rising edge at %s (vc peaks at %.3f V)" \
                $stage [window::ns $time] $peak]
        }
        if {[llength $rises] > 1} {
            error "stage $stage: the window opens [llength $rises] times on the rising edge at [window::ns $time]"
        }
        set open [lindex $rises 0]
        set close ""
        foreach drop $drops {
            if {$drop > $open} {
                set close $drop
                break
            }
        }
        if {$close eq ""} {
            error "stage $stage: the window never closes on the rising edge at [window::ns $time]"
        }
        lappend opens [list [expr {1e3 * ($threshold - [wave::at $times $ring $open])}] $time]
        lappend closes [list [expr {1e3 * ([wave::at $times $ring $close] - $threshold)}] $time]
    }
    if {[llength $opens] == 0} {
        error "stage $stage: no rising edge of ring$stage to measure after [window::ns $start]"
    }
    return [dict create open $opens close $closes recrossings $recrossings]
}

# Least or greatest of value and time pairs, the earlier one kept on a tie
proc window::pick {pairs order} {
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {($order eq "least" && [lindex $pair 0] < [lindex $best 0])
            || ($order eq "greatest" && [lindex $pair 0] > [lindex $best 0])} {
            set best $pair
        }
    }
    return $best
}

# Figures, per-stage lines and errors of one run folder. A stage that fails leaves its line
# out and adds an error, and the figures are left empty while any error stands.
proc window::measure {folder} {
    variable stages
    variable settle
    variable sweeps
    set errors {}

    # thresholds from the sweeps
    set thresholds {}
    foreach stage [lsort -integer [dict keys $sweeps]] {
        lassign [dict get $sweeps $stage] name input output
        set path [file join $folder $name]
        set table [wave::table $path]
        set inputs [window::column $table xdut.$input $path]
        set outputs [window::column $table xdut.$output $path]
        if {[catch {window::threshold $inputs $outputs} result]} {
            lappend errors "stage $stage threshold ($name, $output against $input): $result"
        } else {
            dict set thresholds $stage $result
        }
    }

    # transient
    set path [file join $folder tran.txt]
    set table [wave::table $path]
    set times [window::scale $table]
    set supply [lindex [window::column $table vdd $path] 0]
    if {$supply <= 0} {
        error "tran.txt: supply of $supply V"
    }
    set rings {}
    set windows {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        dict set rings $stage [window::column $table xdut.ring$stage $path]
        dict set windows $stage [window::column $table xdut.xstage$stage.vc $path]
    }

    # settling
    set rises {}
    foreach edge [window::edges $times [dict get $rings 1] $supply] {
        if {[lindex $edge 0] > 0} {
            lappend rises [lindex $edge 3]
        }
    }
    if {[llength $rises] < $settle} {
        error "ring1 rose [llength $rises] times, fewer than the $settle to settle"
    }
    set start [lindex $rises $settle-1]

    # each stage against the next one's threshold
    set opens {}
    set closes {}
    set recrossings {}
    set found {}
    dict for {stage threshold} $thresholds {
        lappend found [format "stage %d %.1f mV" $stage [expr {1e3 * $threshold}]]
    }
    set lines [list "thresholds: [join $found {, }]"]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set next [expr {$stage % $stages + 1}]
        if {![dict exists $thresholds $next]} {
            continue
        }
        set threshold [dict get $thresholds $next]

        # A probe on a node that the netlist lacks makes a new node held at 0 V, not an error.
        set vc [dict get $windows $stage]
        set swing [expr {[tcl::mathfunc::max {*}$vc] - [tcl::mathfunc::min {*}$vc]}]
        if {$swing < 0.01 * $supply} {
            lappend errors [format "stage %d: xstage%d.vc stays at %.3f V (the netlist may lack the node)" \
                $stage $stage [lindex $vc 0]]
            continue
        }

        if {[catch {window::stage $stage $times [dict get $rings $stage] $vc $threshold $supply $start} result]} {
            lappend errors $result
            continue
        }
        set open [window::pick [dict get $result open] least]
        set close [window::pick [dict get $result close] least]
        set again [window::pick [dict get $result recrossings] greatest]
        lappend opens {*}[dict get $result open]
        lappend closes {*}[dict get $result close]
        lappend recrossings {*}[dict get $result recrossings]
        lappend lines [format "stage %d against threshold %d (%.1f mV): %d rising edges, least open margin %.2f mV at %s,\
            least close margin %.2f mV at %s, %d recrossings at most in %d edges" \
            $stage $next [expr {1e3 * $threshold}] [llength [dict get $result open]] \
            [lindex $open 0] [window::ns [lindex $open 1]] [lindex $close 0] [window::ns [lindex $close 1]] \
            [lindex $again 0] [llength [dict get $result recrossings]]]
    }

    set figures {}
    if {[llength $errors] == 0} {
        set figures [dict create \
            open_margin_mv [lindex [window::pick $opens least] 0] \
            close_margin_mv [lindex [window::pick $closes least] 0] \
            recrossings [lindex [window::pick $recrossings greatest] 0]]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            dict set figures threshold${stage}_mv [expr {1e3 * [dict get $thresholds $stage]}]
        }
    }
    return [dict create figures $figures lines $lines errors $errors]
}

# The figures alone, or an error naming every failure
proc window::figures {folder} {
    set result [window::measure $folder]
    if {[llength [dict get $result errors]]} {
        error [join [dict get $result errors] "\n"]
    }
    return [dict get $result figures]
}

proc window::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name eq "recrossings"} {
            lappend lines [format "%s = %d" $name $value]
        } else {
            lappend lines [format "%s = %.2f" $name $value]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {$folder eq ""} {
        puts stderr "usage: window.tcl FOLDER (or SIGNOFF_DIR set to the run folder)"
        exit 2
    }
    if {[catch {window::measure $folder} result]} {
        puts stderr "window: $result"
        exit 1
    }
    foreach line [dict get $result lines] {
        puts $line
    }
    if {[llength [dict get $result errors]]} {
        foreach message [dict get $result errors] {
            puts stderr "window: $message"
        }
        exit 1
    }
    puts [window::report [dict get $result figures]]
}
