#!/usr/bin/env tclsh
# Checks that every run of the named benches in a sign-off spec folder ran on KLU.
# usage: tclsh enaros/check_solver.tcl SPEC BENCH ...

source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

set benches [lassign $argv folder]
if {[llength $benches] == 0} {
    puts stderr "usage: check_solver.tcl SPEC BENCH ..."
    exit 2
}
set misses {}
set count 0
foreach bench $benches {
    set logs [lsort [glob -nocomplain -directory [file join $folder $bench] */run.log]]
    if {[llength $logs] == 0} {
        lappend misses "$bench: no runs in [file join $folder $bench]"
    }
    foreach log $logs {
        incr count
        set run [file tail [file dirname $log]]
        if {[catch {ngspice::require_solver [ngspice::slurp $log] KLU} message]} {
            lappend misses "$bench $run: $message"
        }
    }
}
if {[llength $misses]} {
    puts [join $misses \n]
    puts "SOLVER CHECK FAILS"
    exit 1
}
puts "$count runs of [join $benches {, }] ran on KLU"
