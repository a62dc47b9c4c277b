#!/usr/bin/env tclsh
# Checks the disabled state of the cell ro_steal5, of any style, at every corner of a
# sign-off configuration.
# usage: tclsh enaros/check_disabled.tcl CONFIG NETLIST RUNS WORK
#   RUNS holds CORNER/run.log from the startup bench; WORK is a scratch folder

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here ngspice.tcl]
source [file join $here netlist.tcl]
source [file join $here disabled.tcl]

lassign $argv config netlist runs work
if {$work eq ""} {
    puts stderr "usage: check_disabled.tcl CONFIG NETLIST RUNS WORK"
    exit 2
}
if {[catch {
    set spec [spec::configuration $config]
    set kitname [dict get $spec kit]
    set kitfile [file join [file dirname $here] kits $kitname.tcl]
    if {![file exists $kitfile]} {
        error "no kit file for '$kitname'"
    }
    source $kitfile
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set devices [disabled::bias_devices $netlist ro_steal5]
    set misses {}
    set rows {}
    foreach corner [spec::corners $spec] {
        set name [dict get $corner name]
        set deck [disabled::bias_deck [kit_models $corner] $corner $netlist ro_steal5]
        set bias [ngspice::run [file join $work $name] $deck]
        set figures [disabled::figures [file join $runs $name run.log]]
        foreach figure {ibias_ua idd_ua} {
            if {![dict exists $bias $figure]} {
                error "the bias run at $name prints no $figure"
            }
        }
        set off_current [expr {[dict get $bias idd_ua] - [dict get $bias ibias_ua]}]
        lappend rows [format "%-13s %8.3f %8.3f %8.3f %8.3f %8.4f %8.4f" $name [dict get $bias ibias_ua] \
            $off_current [dict get $figures idd_off_ua] [dict get $figures idd_stop_ua] \
            [dict get $figures off_level_pct] [dict get $figures stop_level_pct]]
        lappend misses {*}[disabled::judge $name $figures [dict get $bias ibias_ua] $off_current $devices]
    }
} message]} {
    puts stderr "check_disabled: $message"
    exit 1
}
puts "corner        ibias_ua  ioff_ua  idd_off idd_stop off_lvl% stop_lvl%"
puts [join $rows \n]
if {[llength $misses]} {
    puts [join $misses \n]
    puts "DISABLED STATE FAILS"
    exit 1
}
puts "disabled state holds at [llength $rows] corners"
