# Synthetic window bench tables with known answers, for tests/window.test

namespace eval generate {
    variable supply 1.8
    variable period 20000
    variable lag 4000
}

# Stage k's threshold is 781.2 + 20 k mV, so a stage judged against its own comes out 20 mV off.
proc generate::threshold {stage} {
    expr {0.7812 + 0.02 * $stage}
}

proc generate::next {stage} {
    expr {$stage % 5 + 1}
}

proc generate::edge_start {stage edge} {
    variable period
    variable lag
    expr {2000 + $edge * $period + ($stage - 1) * $lag}
}

proc generate::option {options name key default} {
    if {[dict exists $options $name $key]} {
        return [dict get $options $name $key]
    }
    return $default
}

# Breakpoints of one ring node, in whole picoseconds and volts. Each edge rises in 1 ns to
# 100 mV under the next stage's threshold, goes through it at 0.1 mV/ps for 2 ns, reaches vdd
# 1 ns later and falls from 10 to 11 ns after its start.
proc generate::ring {stage options} {
    variable supply
    set threshold [generate::threshold [generate::next $stage]]
    set points [list 0 0.0]
    for {set edge 0} {$edge < [dict get $options periods]} {incr edge} {
        set start [generate::edge_start $stage $edge]
        set line [list $start 0.0 [expr {$start + 1000}] [expr {$threshold - 0.1}]]

        # each dip goes back 10 mV under the threshold after the first crossing
        set dips [generate::option $options dips "$stage $edge" 0]
        for {set dip 0} {$dip < $dips} {incr dip} {
            set at [expr {$start + 2100 + 200 * $dip}]
            lappend line $at [expr {$threshold + 0.1 * ($at - $start - 2000) / 1000.0}]
            lappend line [expr {$at + 100}] [expr {$threshold - 0.01}]
        }
        if {$dips > 0} {
            set at [expr {$start + 2100 + 200 * $dips}]
            lappend line $at [expr {$threshold + 0.1 * ($at - $start - 2000) / 1000.0}]
        }
        lappend line [expr {$start + 3000}] [expr {$threshold + 0.1}] [expr {$start + 4000}] $supply

        # a falling dip comes back 50 mV over the threshold
        lappend line [expr {$start + 10000}] $supply
        if {[generate::option $options falling_dips "$stage $edge" 0]} {
            lappend line [expr {$start + 10400}] [expr {$threshold - 0.05}]
            lappend line [expr {$start + 10500}] [expr {$threshold + 0.05}]
        }
        lappend line [expr {$start + 11000}] 0.0
        lappend points {*}$line
    }
    return $points
}

# Breakpoints of one stage's vc. Each ramp takes 20 ps and is centred where the slow segment
# is the asked margin away from the threshold, so the margins come out exactly.
proc generate::window {stage options} {
    variable supply
    set points [list 0 0.0]
    if {$stage in [dict get $options idle]} {
        return $points
    }
    for {set edge 0} {$edge < [dict get $options periods]} {incr edge} {
        if {"$stage $edge" in [dict get $options shut]} {
            continue
        }
        set start [generate::edge_start $stage $edge]
        set open [expr {$start + 2000 - 10 * [generate::option $options open "$stage $edge" 40]}]
        set close [expr {$start + 2000 + 10 * [generate::option $options close "$stage $edge" 60]}]
        if {"$stage $edge" in [dict get $options stuck]} {
            set close [expr {$start + 12000}]
        }
        lappend points [expr {$open - 10}] 0.0 [expr {$open + 10}] $supply
        lappend points [expr {$close - 10}] $supply [expr {$close + 10}] 0.0
        if {"$stage $edge" in [dict get $options twice]} {
            lappend points [expr {$start + 5000}] 0.0 [expr {$start + 5020}] $supply
            lappend points [expr {$start + 5500}] $supply [expr {$start + 5520}] 0.0
        }
    }
    return $points
}

# Value of breakpoints at a time, held after the last one
proc generate::at {points time} {
    set times {}
    foreach {t v} $points {
        lappend times $t
    }
    set index [lsearch -bisect -integer $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $points end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $points [expr {2 * $index + 1}]]
    set v1 [lindex $points [expr {2 * $index + 3}]]
    expr {$v0 + ($time - $t0) * ($v1 - $v0) / double($t1 - $t0)}
}

proc generate::write {path names rows} {
    set file [open $path w]
    set line ""
    foreach name $names {
        append line [format " %-17s" $name]
    }
    puts $file $line
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %.12e" $value]
        }
        puts $file $line
    }
    close $file
}

# Stage k's output for its forced input: a line of gain -2 through its threshold, or a flat or
# glitched one where asked
proc generate::transfer {stage input options} {
    variable supply
    set threshold [generate::threshold $stage]
    if {$stage in [dict get $options flat]} {
        return $supply
    }
    set output [expr {$threshold - 2.0 * ($input - $threshold)}]
    if {$stage in [dict get $options several] && abs($input - ($threshold - 0.05)) < 0.0026} {
        set output 0.0
    }
    expr {min($supply, max(0.0, $output))}
}

# The three sweeps and the transient into a folder. Options, each a dict keyed by "stage edge"
# or a list: periods, open and close (margins in mV), dips and falling_dips (counts),
# shut, stuck and twice (edges), idle, flat and several (stages), drop (column names), signoff
# (1 names vc the way signoff's extracted decks do).
proc generate::case {folder args} {
    variable supply
    set options [dict merge {periods 9 open {} close {} dips {} falling_dips {} shut {} stuck {} twice {}
        idle {} flat {} several {} drop {} signoff 0} $args]
    file delete -force $folder
    file mkdir $folder

    # sweeps: the forced input lies 0.3 mV under the source, as across a forcing resistor
    foreach {name forced} {sweep13.txt {1 3} sweep24.txt {2 4} sweep5.txt {5}} {
        set rows {}
        for {set step 0} {$step <= 360} {incr step} {
            set source [expr {0.005 * $step}]
            set input [expr {$source - 0.0003}]
            set values [dict create]
            foreach stage $forced {
                dict set values $stage $input
            }
            foreach stage {1 2 3 4 5 1 2 3 4 5} {
                set previous [expr {($stage + 3) % 5 + 1}]
                if {![dict exists $values $stage] && [dict exists $values $previous]} {
                    dict set values $stage [generate::transfer $stage [dict get $values $previous] $options]
                }
            }
            lappend rows [list $source {*}[lmap stage {1 2 3 4 5} {dict get $values $stage}]]
        }
        generate::write [file join $folder $name] \
            {v-sweep v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)} $rows
    }

    # transient, sampled at every breakpoint of every node
    set signals {}
    set names {time v(vdd)}
    for {set stage 1} {$stage <= 5} {incr stage} {
        lappend names v(xdut.ring$stage)
        lappend signals [generate::ring $stage $options]
    }
    for {set stage 1} {$stage <= 5} {incr stage} {
        lappend names [expr {[dict get $options signoff] ? "v(xdut.xstage${stage}_vc)" : "v(xdut.xstage$stage.vc)"}]
        lappend signals [generate::window $stage $options]
    }
    set end [expr {([dict get $options periods] + 1) * $generate::period}]
    set times [list 0 $end]
    foreach points $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set rows {}
    foreach time [lsort -integer -unique $times] {
        set row [list [expr {$time * 1e-12}] $supply]
        foreach points $signals {
            lappend row [generate::at $points $time]
        }
        lappend rows $row
    }

    set keep {}
    set index 0
    foreach name $names {
        if {$name ni [dict get $options drop]} {
            lappend keep $index
        }
        incr index
    }
    generate::write [file join $folder tran.txt] [lmap index $keep {lindex $names $index}] \
        [lmap row $rows {lmap index $keep {lindex $row $index}}]
    return $folder
}
