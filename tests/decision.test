package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice wave noise fixture model jitter decision} {
    source [file join $root enaros $part.tcl]
}
set cases [file join $root tests cases decision]
set work [file join $root build tests decision]
file delete -force $work
file mkdir $work
set flat [ngspice::slurp [file join $cases flat.spice]]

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

test off-sources {the case without stealing holds every switch gate at 0 V} -body {
    regexp -all -line {^voff[1-5] xstage[1-5]_vc vss 0$} [decision::netlist $flat ro_steal5 off 5]
} -result 5

test other-cell {the sources go into the ring's cell, not into a cell before it} -body {
    set text "* two cells\n.subckt other a b\nr1 a b 1\n.ends\n[string range $flat [string first .subckt $flat] end]"
    set out [decision::netlist $text ro_steal5 off 5]
    list [regexp {\.subckt other a b\nr1 a b 1\n\.ends} $out] [regexp -all -line {^voff} $out]
} -result {1 5}

test hierarchical {a netlist without the flat inner names fails} -body {
    failure { decision::netlist [ngspice::slurp [file join $cases hierarchical.spice]] ro_steal5 open 5 }
} -result "error: decision: the netlist of ro_steal5 has no node xstage1_vc; the study needs the flat extracted netlist"

test no-ends {a cell without .ends fails} -body {
    failure { decision::netlist [string map {.ends {}} $flat] ro_steal5 off 5 }
} -result "error: jitter: no .ends of ro_steal5 to place the sources before"

test unknown-case {an unknown case fails} -body {
    failure { decision::netlist $flat ro_steal5 half 5 }
} -result "error: decision: unknown case half"

test no-cell {a netlist without the cell fails} -body {
    failure { decision::netlist $flat nocell off 5 }
} -match glob -result "error: fixture: no subcircuit nocell"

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
