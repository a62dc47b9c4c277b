# Waveform tables that ngspice's wrdata writes, and their crossings

namespace eval wave {}

# A wrdata table with a header line: dict of column name to values, file order in 'names'
proc wave::table {path} {
    set name [file tail $path]
    if {![file exists $path]} {
        error "no data file $name in [file dirname $path]"
    }
    set text [ngspice::slurp $path]

    set names {}
    set columns {}
    set number 0
    set rows 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[wave::number $field] || [lsearch -exact $names $field] >= 0} {
                    error "$name: line $number is no header of distinct column names"
                }
                lappend names $field
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$name: line $number has [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields column $names {
            if {![wave::number $field]} {
                error "$name: line $number holds '$field', which is no number"
            }
            dict lappend columns $column $field
        }
        incr rows
    }
    if {$rows < 2} {
        error "$name holds no data"
    }
    dict set columns names $names
    return $columns
}

proc wave::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Values of a node as v(NODE) or NODE. signoff writes xdut.xstage1_vc for xdut.xstage1.vc
# in the extracted netlist, so that spelling is taken as well.
# Crossings of a level, linearly interpolated: pairs of time and direction (1 rising, -1 falling).
# A sample exactly at the level counts as above it.
proc wave::crossings {times values level} {
    set found {}
    set before [lindex $values 0]
    set time [lindex $times 0]
    foreach after [lrange $values 1 end] next [lrange $times 1 end] {
        set was [expr {$before >= $level}]
        set is [expr {$after >= $level}]
        if {$was != $is} {
            set at [expr {$time + ($level - $before) / double($after - $before) * ($next - $time)}]
            lappend found [list $at [expr {$is ? 1 : -1}]]
        }
        set before $after
        set time $next
    }
    return $found
}

# Value at a time, linearly interpolated between the samples around it
proc wave::at {times values time} {
    set index [lsearch -bisect -real $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $time lies outside the table"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($time - $t0) / ($t1 - $t0) * ($v1 - $v0)}
}
