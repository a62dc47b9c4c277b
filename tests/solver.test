package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
set cases [file join $root tests cases solver]
set work [file join $root build tests solver]
set check [file join $root enaros check_solver.tcl]

proc log_of {name} {
    ngspice::slurp [file join $::cases $name.txt]
}

# A spec folder as signoff leaves it: BENCH/RUN/run.log, one run a case
proc spec_folder {name runs} {
    set folder [file join $::work $name]
    file delete -force $folder
    foreach {bench run case} $runs {
        file mkdir [file join $folder $bench $run]
        file copy [file join $::cases $case.txt] [file join $folder $bench $run run.log]
    }
    return $folder
}

set tran "* tran\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
set measure ".control\nsave v(b)\ntran 0.1n 20n\nmeas tran top max v(b)\nprint top\n.endc\n.end\n"

test solver-klu {a KLU log names KLU} {
    ngspice::solver [log_of klu]
} KLU

test solver-sparse {a SPARSE log names SPARSE} {
    ngspice::solver [log_of sparse]
} SPARSE

test solver-none {a log without a solver line fails} -body {
    ngspice::solver [log_of none]
} -returnCodes error -match glob -result "*names no linear solver*"

test solver-mixed {a log with two solvers fails} -body {
    ngspice::solver [log_of mixed]
} -returnCodes error -match glob -result "*several solvers*"

test run-without-klu {a transient deck without KLU fails its run} -body {
    ngspice::run [file join $work sparse] "$tran$measure"
} -returnCodes error -match glob -result "*ran on SPARSE, not KLU*"

test run-with-klu {the same deck with KLU runs} {
    dict exists [ngspice::run [file join $work klu] "$tran.option klu\n$measure"] top
} 1

test run-noise-solver {a deck run on SPARSE on purpose passes} {
    dict exists [ngspice::run [file join $work noise] "$tran$measure" SPARSE] top
} 1

test check-all-klu {every run on KLU passes the check} {
    exec tclsh $check [spec_folder good {osc tt klu osc ss_hot klu startup tt klu}] osc startup
} "3 runs of osc, startup ran on KLU"

test check-one-sparse {one run on SPARSE fails the check, first or last} {
    list [catch {exec tclsh $check [spec_folder first {osc a sparse osc b klu}] osc}] \
        [catch {exec tclsh $check [spec_folder last {osc a klu osc b sparse}] osc}]
} {1 1}

test check-no-solver {a run whose log names no solver fails the check} -body {
    exec tclsh $check [spec_folder none {osc tt none}] osc
} -returnCodes error -match glob -result "*osc tt: ngspice: the log names no linear solver*"

test check-no-runs {a bench with no runs fails the check} -body {
    exec tclsh $check [spec_folder empty {osc tt klu}] osc startup
} -returnCodes error -match glob -result "*startup: no runs*"

test check-no-folder {a missing spec folder fails the check} -body {
    exec tclsh $check [file join $work nothing] osc
} -returnCodes error -match glob -result "*osc: no runs*"

cleanupTests
