package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice netlist wave noise fixture model jitter decision} {
    source [file join $root enaros $part.tcl]
}
set cases [file join $root tests cases decision]
set work [file join $root build tests decision]
file delete -force $work
file mkdir $work
set flat [ngspice::slurp [file join $cases flat.spice]]
set schematic [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return "no error"
}

# the case netlists

test built-unchanged {the case as built keeps the netlist as it is} -body {
    expr {[decision::netlist $flat ro_steal5 built 5] eq $flat}
} -result 1

test open-sources {the held-open case drives every switch gate from its stage's a and output} -body {
    set text [decision::netlist $flat ro_steal5 open 5]
    list [regexp -all -line {^bopen[1-5] xstage([1-5])_vc vss v=v\(xstage\1_a,vss\)\*0\.5\*\(1-tanh\(\(v\(ring\1,vss\)-0\.9\*v\(vdd,vss\)\)/0\.01\)\)$} $text] \
        [regexp {bopen5[^\n]*\n\.ends} $text]
} -result {5 1}

test off-cut {the case without stealing puts each switch's gate on vss and leaves the vc drivers alone} -body {
    set text [decision::netlist $flat ro_steal5 off 5]
    list [regexp -all -line {^X1[1-5] xstage[1-5]_st vss ring[1-5] vss stand_in_fet$} $text] \
        [regexp -all -line {^X2[1-5] xstage([1-5])_vc xstage\1_vg xstage\1_a vss stand_in_fet$} $text] \
        [regexp -all {vss ring} $flat]
} -result {5 5 0}

test off-no-switch {a cell without a transistor gated by a stage's vc fails} -body {
    failure { decision::netlist [string map {xstage4_vc__a_100_4t0 xstage4_other} $flat] ro_steal5 off 5 }
} -result "error: decision: no transistor of ro_steal5 has its gate on xstage4_vc; the study needs the flat extracted netlist"

test other-cell {the sources go into the ring's cell, not into a cell before it} -body {
    set text "* two cells\n.subckt other a b\nr1 a b 1\n.ends\n[string range $flat [string first .subckt $flat] end]"
    set out [decision::netlist $text ro_steal5 open 5]
    list [regexp {\.subckt other a b\nr1 a b 1\n\.ends} $out] [regexp -all -line {^bopen} $out]
} -result {1 5}

test hierarchical {a netlist without the flat inner names fails} -body {
    failure { decision::netlist [ngspice::slurp [file join $cases hierarchical.spice]] ro_steal5 open 5 }
} -result "error: decision: the netlist of ro_steal5 has no node xstage1_vc; the study needs the flat extracted netlist"

test no-ends {a cell without .ends fails} -body {
    failure { decision::netlist [string map {.ends {}} $flat] ro_steal5 open 5 }
} -result "error: netlist: netlist text line 8 opens a subcircuit inside stand_in_fet"

test unknown-case {an unknown case fails} -body {
    failure { decision::netlist $flat ro_steal5 half 5 }
} -result "error: decision: unknown case half"

test no-cell {a netlist without the cell fails in either case} -body {
    list [failure { decision::netlist $flat nocell open 5 }] [failure { decision::netlist $flat nocell off 5 }]
} -result {{error: netlist: no subcircuit nocell in netlist text} {error: decision: no transistor of nocell has its gate on xstage1_vc; the study needs the flat extracted netlist}}

# The held-open source in ngspice: a at 1.8 V passes while the output ramp is below 90 % of vdd
# (1.62 V at 9 ns) and is cut off after it
test open-in-ngspice {the held-open gate follows a up to the end of the edge and falls after it} -body {
    set netlist [file join $work open.spice]
    set file [open $netlist w]
    puts $file [decision::netlist $flat ro_steal5 open 5]
    close $file
    set deck [join [list "* decision: held-open source on a ramp" ".include \"$netlist\"" "xdut en out vdd 0 ro_steal5" \
        "vdd vdd 0 1.8" "ven en 0 0" ".option klu" ".control" "set num_threads=1" "tran 10p 10n" \
        "meas tran before find v(xdut.xstage3_vc) at=8.5n" "meas tran after find v(xdut.xstage3_vc) at=9.5n" ".endc" ".end"] \n]
    ngspice::run [file join $work open_run] $deck
    set figures [ngspice::figures [ngspice::slurp [file join $work open_run run.log]]]
    list [format %.3f [dict get $figures before]] [format %.3f [dict get $figures after]]
} -result {1.800 0.000}

# the mean of 1/h between the crossings, over I_net

test ratio-inside {only the four cells between the crossings count} -body {
    set edge [dict create current -4e-6 sensitivity [list 1e3 1e3 [expr {1 / 4e-6}] [expr {1 / 4e-6}] [expr {1 / 8e-6}] \
        [expr {1 / 8e-6}] 1e3 1e3]]
    format %.4f [decision::ratio $edge 4]
} -result 1.5000

# By hand: sigma_c2 is 5e-13 s on the rising edge and 1e-12 s on the falling, so the variances are
# 5.005e-22 and 2.002e-21 s2, 50.025 ps in all with a fifth of it on the rising edge
test jitter-own {each edge's own density, and the rising share, in either order} -body {
    set rise [dict create stage 1 edge rise density 1 own 4e-24 current 2e-6 theta 1e-9]
    set fall [dict create stage 1 edge fall density 1 own 8e-24 current -2e-6 theta 2e-9]
    lmap pair [list [decision::jitter [list $rise $fall]] [decision::jitter [list $fall $rise]]] {
        list [format %.3f [expr {1e12 * [lindex $pair 0]}]] [format %.4f [lindex $pair 1]]
    }
} -result {{50.025 0.2000} {50.025 0.2000}}

test jitter-no-rise {a ring without a rising edge fails} -body {
    failure { decision::jitter [list [dict create stage 1 edge fall density 1 own 8e-24 current -2e-6 theta 2e-9]] }
} -result "error: model: no edges to sum"

# The study's run with the bench's model steps stood in for by fixed edges: 1/h of 15 uA over an
# I_net of 10 uA on every rising edge and 1/h equal to I_net on every falling one. By hand the
# model gives 22.639 ps, 39.0 % of the variance on the rising edges.
proc stand_in_edges {} {
    set edges {}
    for {set k 1} {$k <= 5} {incr k} {
        lappend edges [dict create stage $k edge rise current 10e-6 raw_theta 2e-9 theta 2e-9 own 4e-24 vc 1.7 \
            sensitivity [lrepeat 8 [expr {1 / 15e-6}]]]
        lappend edges [dict create stage $k edge fall current -8e-6 raw_theta 2e-9 theta 2e-9 own 4e-24 vc 0 \
            sensitivity [lrepeat 8 [expr {1 / 8e-6}]]]
    }
    return $edges
}

test run-stand-in {the study writes the three netlists, passes 0 V for the cut switches' fixtures, prints each case and counts the runs read back afresh} -setup {
    rename jitter::measure measure_saved
    proc jitter::measure {options {switch ""}} {
        lappend ::switches [file tail [dict get $options --dir]] $switch
        incr jitter::reused
        incr jitter::counted 2
        return [dict create edges [stand_in_edges]]
    }
    proc decision::puts {args} {
        if {[llength $args] == 1} {
            lappend ::printed [lindex $args 0]
        } else {
            ::puts {*}$args
        }
    }
    set ::switches {}
    set ::printed {}
    set jitter::reused 5
} -body {
    set folder [file join $work run]
    decision::run [list --netlist [file join $cases flat.spice] --schematic $schematic --cell ro_steal5 --dir $folder --cells 4]
    set figures [ngspice::figures [join $::printed \n]]
    list $::switches [lmap case {built open off} {file exists [file join $folder $case netlist.spice]}] \
        [dict get $figures rise_ratio_off] [dict get $figures fall_ratio_built] \
        [dict get $figures predicted_jitter_ps_open] [lsearch -inline -glob $::printed "*no stealing, 39.0 %*"] \
        [dict get $figures reused_runs]
} -cleanup {
    rename jitter::measure {}
    rename measure_saved jitter::measure
    rename decision::puts {}
} -result {{built {} open {} off 0} {1 1 1} 1.5000 1.0000 22.639 {decision: no stealing, 39.0 % of the predicted variance on the rising edges} 3}

# styles without a switch

test starved-refused {a current-starved schematic is refused before anything runs, naming its enable stage} -setup {
    rename jitter::measure measure_saved
    proc jitter::measure {args} { error "measured" }
} -body {
    set starved [file join $root tests cases jitter starved.spice]
    set folder [file join $work starved]
    list [failure { decision::run [list --netlist $starved --schematic $starved --cell ro_steal5 --dir $folder --cells 4] }] \
        [file exists $folder]
} -cleanup {
    rename jitter::measure {}
    rename measure_saved jitter::measure
} -result [list "error: decision: ro_steal5_stage_en in [file join $root tests cases jitter starved.spice] has no stealing switch (no node vc), and the study is of the steal windows only" 0]

test inverter-refused {an inverter schematic is refused too} -body {
    set inverter [file join $root tests cases jitter inverter.spice]
    failure { decision::switched $inverter ro_steal5 }
} -match glob -result "error: decision: ro_steal5_stage_en in *inverter.spice has no stealing switch (no node vc), and the study is of the steal windows only"

test stealing-accepted {the stealing schematic has a switch in every stage} -body {
    decision::switched $schematic ro_steal5
} -result {}

# options

test options-unknown {an unknown option fails} -body {
    failure { decision::options {--netlist a --fast 1} }
} -result "error: jitter: unknown option --fast"

test options-bench-only {an option of the noise runs fails, since the study runs none} -body {
    set file [file join $cases flat.spice]
    failure { decision::options [list --netlist $file --header $file --cell ro_steal5 --schematic $file --dir $work --periods 10] }
} -result "error: decision: --periods is an option of the jitter bench, not of the study"

test options-defaults {the study takes the bench's cells and jobs} -body {
    set file [file join $cases flat.spice]
    set options [decision::options [list --netlist $file --header $file --cell ro_steal5 --schematic $file --dir $work --jobs 1]]
    list [dict get $options --cells] [dict get $options --jobs]
} -result {4 1}

test options-missing {a missing netlist fails} -body {
    failure { decision::options [list --header [file join $cases flat.spice] --cell ro_steal5 --schematic [file join $cases flat.spice] --dir $work] }
} -result "error: jitter: --netlist is missing"

test options-odd {an option without its value fails} -body {
    failure { decision::options {--netlist} }
} -result "error: jitter: options come in pairs: --netlist"

cleanupTests
