# Two sign-off runs side by side, for the hand-sized reference against the tool's cell
# (enaros compare). Reads each run's report.json, spec/values.csv and the jitter bench's log,
# and writes the tables of doc/reference.md. Needs enaros/ngspice.tcl.

package require json
package require csv

namespace eval compare {
    variable defaults {--cell "" --reference "" --doc ""}
    variable begin "<!-- compare: begin -->"
    variable end "<!-- compare: end -->"
    # figures of the jitter bench's log that the tables use
    variable jitter_keys {
        noise_step_ps period_ns period_jitter_ps predicted_jitter_ps model_error_pct
        noiseless_jitter_ps reused_runs
    }
}

# ngspice::slurp with a plain message for a missing file
proc compare::slurp {path} {
    if {![file isfile $path]} { error "no file $path" }
    return [ngspice::slurp $path]
}

# One run: its name, version, verdict, date, row figures and statuses, values by row and
# place, and the jitter bench's figures. Anything missing or unreadable is an error.
proc compare::run {dir} {
    variable jitter_keys
    set report_path [file join $dir report.json]
    if {[catch {json::json2dict [compare::slurp $report_path]} report]} {
        error "$report_path: $report"
    }
    set run [dict create dir $dir]
    foreach key {name version verdict figures checks} {
        if {![dict exists $report $key]} { error "$report_path has no $key" }
        dict set run $key [dict get $report $key]
    }
    dict set run date [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    if {![dict exists $report checks spec items]} { error "$report_path has no spec check" }
    set status {}
    foreach item [dict get $report checks spec items] {
        dict set status [dict get $item name] [dict get $item status]
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), (met|missed)} $note -> row word]} {
            dict set status $row "$word (stretch)"
        }
    }
    dict set run status $status

    set values_path [file join $dir spec values.csv]
    set lines [split [string trim [compare::slurp $values_path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$values_path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set units {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        lassign $fields row where value unit
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "$values_path line $number is not a row, place, number, unit and netlist: $line"
        }
        dict set values $row $where $value
        dict set units $row $unit
    }
    dict set run values $values
    dict set run units $units

    set log_path [file join $dir spec jitter tt command.log]
    if {[catch {ngspice::figures [compare::slurp $log_path]} figures]} {
        error "$log_path: $figures"
    }
    foreach key $jitter_keys {
        if {![dict exists $figures $key]} { error "$log_path has no $key" }
        dict set run jitter $key [dict get $figures $key]
    }
    return $run
}

proc compare::figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "[dict get $run dir]/report.json has no figure $name"
    }
    return [dict get $figures $name]
}

proc compare::value {run row where} {
    set values [dict get $run values]
    if {![dict exists $values $row $where]} {
        error "[dict get $run dir]/spec/values.csv has no $row at $where"
    }
    return [dict get $values $row $where]
}

proc compare::number {value} {
    return [format %.5g $value]
}

# The smaller of two areas, named; areas within 0.0005 um2 of each other make neither
proc compare::smaller {cell_name cell_area reference_name reference_area} {
    if {abs($cell_area - $reference_area) < 0.0005} {
        return "neither: both are [compare::number $cell_area] um2"
    }
    if {$cell_area < $reference_area} {
        return "$cell_name, [compare::number $cell_area] um2 against [compare::number $reference_area] um2"
    }
    return "$reference_name, [compare::number $reference_area] um2 against [compare::number $cell_area] um2"
}

# sigma^2 / (T A): the period variance that a sampler accumulates per unit time over the area
proc compare::per_area {run} {
    set sigma [dict get $run jitter period_jitter_ps]
    set period [dict get $run jitter period_ns]
    set area [compare::figure $run ro_steal5.area_um2]
    if {$period <= 0 || $area <= 0} { error "[dict get $run dir]: period or area is not positive" }
    return [expr {$sigma * $sigma / ($period * $area)}]
}

# The tables, as Markdown lines
proc compare::tables {cell reference} {
    set a [dict get $cell name]
    set b [dict get $reference name]
    set out {}
    lappend out "| | $a | $b |" "|---|---|---|"
    foreach {label key} {"signoff version" version "Date of report.json" date "Verdict" verdict} {
        lappend out "| $label | [dict get $cell $key] | [dict get $reference $key] |"
    }
    lappend out ""

    # the study's figures; every one must exist in both runs
    set rows {}
    foreach {label unit how} {
        "Area, bounding box with guard rings" um2 {figure ro_steal5.area_um2}
        "Frequency at tt" MHz {value frequency tt}
        "Supply current at tt" uA {value supply_current tt}
        "Buffered duty cycle at tt" % {value duty tt}
        "Period at tt, jitter bench" ns {jitter period_ns}
        "Period jitter at tt, trnoise" ps {jitter period_jitter_ps}
        "Predicted period jitter at tt" ps {jitter predicted_jitter_ps}
        "Model error" % {jitter model_error_pct}
        "Noise step of the jitter bench" ps {jitter noise_step_ps}
        "Period jitter of the floor run, no noise" ps {jitter noiseless_jitter_ps}
        "Noise runs read back from the cache" "" {jitter reused_runs}
        "Jitter per area, sigma^2 / (T A)" "ps2 / (ns um2)" {per_area}
    } {
        set pair {}
        foreach run [list $cell $reference] {
            switch -- [lindex $how 0] {
                figure { lappend pair [compare::figure $run [lindex $how 1]] }
                value { lappend pair [compare::value $run [lindex $how 1] [lindex $how 2]] }
                jitter { lappend pair [dict get $run jitter [lindex $how 1]] }
                per_area { lappend pair [compare::per_area $run] }
            }
        }
        lappend rows [list $label $unit {*}$pair]
    }
    lappend out "| Figure | Unit | $a | $b |" "|---|---|---|---|"
    foreach row $rows {
        lassign $row label unit x y
        lappend out "| $label | $unit | [compare::number $x] | [compare::number $y] |"
    }
    lappend out ""

    # every row at every place: the rows judged at every corner in one table, a cell per row
    # holding both runs' figures; the others, and the mismatch samples as their range, below
    set names [dict keys [dict get $cell values]]
    foreach name [dict keys [dict get $reference values]] {
        if {$name ni $names} { lappend names $name }
    }
    set places {}
    foreach name $names {
        set found {}
        foreach run [list $cell $reference] {
            if {![dict exists [dict get $run values] $name]} {
                error "[dict get $run dir]/spec/values.csv has no row $name"
            }
            foreach place [dict keys [dict get [dict get $run values] $name]] {
                if {$place ni $found} { lappend found $place }
            }
        }
        dict set places $name $found
    }
    set corner_rows {}
    set corners {}
    foreach name $names {
        set found [dict get $places $name]
        if {[llength $found] > 1 && ![llength [lsearch -all -glob $found {* sample *}]]} {
            lappend corner_rows $name
            foreach place $found { if {$place ni $corners} { lappend corners $place } }
        }
    }
    set header "| Corner |"
    foreach name $corner_rows {
        set unit [dict get [dict get $cell units] $name]
        append header " $name[expr {$unit eq {} ? {} : " ($unit)"}] |"
    }
    lappend out "Each cell holds $a / $b." "" $header "|---|[string repeat ---| [llength $corner_rows]]"
    foreach corner $corners {
        set line "| $corner |"
        foreach name $corner_rows {
            append line " [compare::number [compare::value $cell $name $corner]] /\
                [compare::number [compare::value $reference $name $corner]] |"
        }
        lappend out $line
    }
    lappend out ""
    lappend out "| Row | Where | Unit | $a | $b |" "|---|---|---|---|---|"
    foreach name $names {
        if {$name in $corner_rows} { continue }
        set found [dict get $places $name]
        set unit [dict get [dict get $cell units] $name]
        set samples [lsearch -all -inline -glob $found {* sample *}]
        foreach place $found {
            if {$place in $samples} { continue }
            lappend out "| $name | $place | $unit | [compare::number [compare::value $cell $name $place]] |\
                [compare::number [compare::value $reference $name $place]] |"
        }
        if {[llength $samples]} {
            set ranges {}
            foreach run [list $cell $reference] {
                set got [lmap place $samples { compare::value $run $name $place }]
                lappend ranges "[compare::number [tcl::mathfunc::min {*}$got]] to\
                    [compare::number [tcl::mathfunc::max {*}$got]]"
            }
            lappend out "| $name | [llength $samples] mismatch samples | $unit | [lindex $ranges 0] | [lindex $ranges 1] |"
        }
    }
    lappend out ""

    lappend out "| Row | $a | $b |" "|---|---|---|"
    foreach name $names {
        set pair {}
        foreach run [list $cell $reference] {
            set status [dict get $run status]
            if {![dict exists $status $name]} {
                error "[dict get $run dir]/report.json gives no status for row $name"
            }
            set word [dict get $status $name]
            lappend pair [string map {pass met fail missed} $word]
        }
        lappend out "| $name | [lindex $pair 0] | [lindex $pair 1] |"
    }
    lappend out ""

    set cell_area [compare::figure $cell ro_steal5.area_um2]
    set reference_area [compare::figure $reference ro_steal5.area_um2]
    lappend out "Smaller cell: [compare::smaller $a $cell_area $b $reference_area]." \
        "Area of $b over $a: [format %.3f [expr {$reference_area / $cell_area}]]."
    set open {}
    foreach run [list $cell $reference] {
        if {[dict get $run verdict] ne "PASS"} { lappend open "[dict get $run name] is [dict get $run verdict]" }
    }
    lappend out [expr {[llength $open] ? "Signed off: not both, [join $open { and }]." : "Signed off: both."}]
    return $out
}

# The tables replace the lines between the markers of a document
proc compare::into {path lines command} {
    variable begin
    variable end
    set text [compare::slurp $path]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no \"$begin\" line followed by \"$end\""
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    set body "\n<!-- written by $command; do not edit between the markers -->\n\n[join $lines \n]\n\n"
    set file [open $path w]
    puts -nonewline $file "$head$body$tail"
    close $file
}

proc compare::main {argv} {
    variable defaults
    if {[llength $argv] % 2} { error "options come in pairs: $argv" }
    set options $defaults
    foreach {name value} $argv {
        if {![dict exists $defaults $name]} { error "unknown option $name" }
        dict set options $name $value
    }
    foreach name {--cell --reference} {
        if {[dict get $options $name] eq ""} { error "$name is missing" }
    }
    set cell [compare::run [dict get $options --cell]]
    set reference [compare::run [dict get $options --reference]]
    set lines [compare::tables $cell $reference]
    if {[dict get $options --doc] eq ""} {
        puts [join $lines \n]
    } else {
        compare::into [dict get $options --doc] $lines "bin/enaros compare [join $argv]"
    }
}
