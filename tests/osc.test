package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root kits sky130.tcl]
source [file join $root benches startup.tcl]
set cases [file join $root tests cases osc]
set work [file join $root build tests osc]
set typical {name tt process tt vdd 1.8 temp 27}

# The osc bench on the pulse stand-in, whose figures are known exactly
proc pulse {period} {
    set deck [ngspice::bench [file join $::root benches osc.spice] [list ".param period=$period"] \
        $::typical [file join $::cases pulse.spice]]
    ngspice::run [file join $::work pulse_$period] $deck
}

# The osc bench on a plain transistor ring slowed by cring on each node
proc ring {bench cring} {
    set deck [ngspice::bench $bench [concat [kit_models $::typical] [list ".param cring=$cring"]] \
        $::typical [file join $::cases ring.spice]]
    set figures [ngspice::run [file join $::work [file rootname [file tail $bench]]_$cring] $deck]
    if {[dict exists $figures freq_mhz]} {
        puts "[file tail $bench] on the ring with $cring a node: freq_mhz = [dict get $figures freq_mhz]"
    }
    return $figures
}

# The startup bench on the same ring
proc startup_ring {cring} {
    set bench [file join $::work startup_ring.spice]
    file mkdir $::work
    set file [open $bench w]
    puts -nonewline $file [startup::deck [startup::probes_of [file join $::cases ring.spice] ro_steal5 {}]]
    close $file
    return [ring $bench $cring]
}

proc near {figures name value tolerance} {
    expr {abs([dict get $figures $name] - $value) <= $tolerance}
}

# 1 / 47.619 ns; a mean duty of (30 + 50) / 2 % over 10 periods, where one period alone
# gives 30 %; 1.8 V over 36 kOhm
test pulse-21mhz {a 21 MHz stand-in gives its frequency, mean duty and current} {
    set figures [pulse 47.6190476n]
    list [near $figures freq_mhz 21.0 0.001] [near $figures duty_pct 40.0 0.001] \
        [near $figures idd_ua 50.0 0.001] [dict get $figures periods]
} {1 1 1 1.000000e+01}

test pulse-19mhz {a 19 MHz stand-in, below the window, still gets 10 periods} {
    set figures [pulse 52.6315789n]
    list [near $figures freq_mhz 19.0 0.001] [near $figures duty_pct 40.0 0.001] [dict get $figures periods]
} {1 1 1.000000e+01}

# rises at 0, 250 ns ... 1.25 us: two to settle, three periods left, duties 30, 50 and 30 %
test pulse-4mhz {a 4 MHz stand-in is measured over the periods that fit in 1.5 us} {
    set figures [pulse 250n]
    list [near $figures freq_mhz 4.0 0.001] [near $figures duty_pct 36.6667 0.001] [dict get $figures periods]
} {1 1 3.000000e+00}

test pulse-2mhz {a 2 MHz stand-in has no period after settling and prints no frequency} {
    set figures [pulse 500n]
    set log [ngspice::slurp [file join $work pulse_500n run.log]]
    list [dict exists $figures freq_mhz] [dict exists $figures duty_pct] [string match "*too few to measure*" $log]
} {0 0 1}

test ring-21mhz {a ring just inside the frequency window} {
    set figures [ring [file join $root benches osc.spice] 0.302p]
    list [expr {[dict get $figures freq_mhz] > 20.0 && [dict get $figures freq_mhz] < 22.0}] [dict get $figures periods]
} {1 1.000000e+01}

test ring-19mhz {a ring just below the frequency window} {
    set figures [ring [file join $root benches osc.spice] 0.335p]
    list [expr {[dict get $figures freq_mhz] > 18.0 && [dict get $figures freq_mhz] < 20.0}] [dict get $figures periods]
} {1 1.000000e+01}

test startup-19mhz {the startup bench counts the cycles of a ring below the window on its first run and stops it} {
    set figures [startup_ring 0.335p]
    list [expr {int([dict get $figures cycles])}] [expr {[dict get $figures cycles_step_ps] == 200}] \
        [expr {[dict get $figures stop_level_pct] < 1}] [expr {[dict get $figures off_level_pct] < 1}]
} {1 1 1 1}

# At 3 fF a node the ring runs near 1.3 GHz. With the first run's 200 ps step its periods scattered
# by up to 11 % and the bench counted 23 cycles. At a 60th of a period periods 2 to 23 scattered
# by 0.02 %.
test startup-fast {a fast ring runs again at a 60th of its period and settles at once} {
    set figures [startup_ring 3f]
    set log [ngspice::slurp [file join $work startup_ring_3f run.log]]
    set period [expr {20 * [dict get $figures cycles_band_ps]}]
    list [expr {int([dict get $figures cycles])}] \
        [expr {abs(60 * [dict get $figures cycles_step_ps] / $period - 1) < 0.05}] \
        [regexp -all -line {^cycles = } $log]
} {1 1 1}

# 72 fF a node gives an 11.6 ns period and 78 fF 12.5 ns, either side of 60 steps of 200 ps
test startup-just-fast {a ring just under a 12 ns period runs again at a 60th of it} {
    set figures [startup_ring 72f]
    set step [dict get $figures cycles_step_ps]
    list [expr {int([dict get $figures cycles])}] [expr {$step > 190 && $step < 200}]
} {1 1}

test startup-just-slow {a ring just over a 12 ns period keeps its first run and the 200 ps step} {
    set figures [startup_ring 78f]
    list [expr {int([dict get $figures cycles])}] [expr {[dict get $figures cycles_step_ps] == 200}]
} {1 1}

# At 0.5 pF a node the ring runs near 13 MHz and rises fewer than 25 times by 1.5 us
test startup-too-slow {a ring too slow to count says so, prints no cycles and still stops} {
    set figures [startup_ring 0.5p]
    set log [ngspice::slurp [file join $work startup_ring_0.5p run.log]]
    list [dict exists $figures cycles] [regexp {too few to count the cycles} $log] \
        [expr {[dict get $figures stop_level_pct] < 1}]
} {0 1 1}

test bench-missing {a missing bench file fails} -body {
    ngspice::bench [file join $work none.spice] {} $typical [file join $cases pulse.spice]
} -returnCodes error -match glob -result "*no bench*"

test bench-no-title {a bench whose first line is no title fails} -body {
    ngspice::bench [file join $cases no_title.spice] {} $typical [file join $cases pulse.spice]
} -returnCodes error -match glob -result "*has no title line*"

cleanupTests
