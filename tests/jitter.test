package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice netlist wave noise fixture model jitter} {
    source [file join $root enaros $part.tcl]
}
set cases [file join $root tests cases jitter]
set work [file join $root build tests jitter]
file delete -force $work
file mkdir $work
set schematic [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return "no error"
}

proc edge {stage direction density current theta} {
    dict create stage $stage edge $direction density $density current $current theta $theta
}

# The worked example of the model's document: stage 3's rising edge on the extracted block at
# tt, as the jitter bench printed it on 2026-12-24
set example [edge 3 rise 3.699e-24 4.145e-06 2.011e-09]
set example_inverse_h {73.516e-6 12.626e-6 7.244e-6 6.925e-6 6.905e-6 7.371e-6 9.017e-6 14.915e-6}

# model

test model-sigma-c2 {sigma_c2 is the density over twice the squared current} -body {
    format %.6e [model::sigma_c2 4e-24 2e-6]
} -result 5.000000e-13

test model-sign {the sense of the current does not change sigma_c2} -body {
    expr {[model::sigma_c2 4e-24 -2e-6] == [model::sigma_c2 4e-24 2e-6]}
} -result 1

test model-no-current {no net current fails} -body {
    failure { model::sigma_c2 4e-24 0 }
} -result "error: model: no net current at threshold, so the edge never crosses"

test model-garbled {a garbled current fails} -body {
    failure { model::sigma_c2 4e-24 2uA }
} -result "error: model: current '2uA' is not a number"

test model-edge-variance {2 sigma_c2^2 + theta sigma_c2} -body {
    format %.6e [model::edge_variance 1e-12 2e-9]
} -result 2.002000e-21

test model-negative {a variance just below zero is a clear error} -body {
    failure { model::edge_variance 1e-12 -2.000001e-12 }
} -match glob -result "error: model: negative edge variance *"

test model-zero-theta {theta down to -2 sigma_c2 still gives a variance} -body {
    format %.3e [model::edge_variance 1e-12 -1.999999e-12]
} -result 1.000e-30

test model-hand-example {the worked example, by hand: 0.886 ns of effective theta and 9.77 ps for the edge} -body {
    set theta [jitter::effective_theta [dict get $example theta] [dict get $example current] \
        [lmap current $example_inverse_h {expr {1.0 / $current}}] 4]
    set sigma [model::sigma_c2 [dict get $example density] [dict get $example current]]
    list [format %.3g [expr {$theta * 1e9}]] [format %.4e $sigma] \
        [format %.3g [expr {sqrt([model::edge_variance $sigma $theta]) * 1e12}]]
} -result {0.886 1.0765e-13 9.77}

test model-period-sum {the period sums every edge's variance} -body {
    set edges [list [edge 1 rise 8e-24 2e-6 1e-9] [edge 1 fall 8e-24 4e-6 1e-9]]
    # 1e-12 and 2.5e-13 s of sigma_c2 give 1e-21 + 2e-24 and 2.5e-22 + 1.25e-25 s2
    format %.6e [model::period_jitter $edges]
} -result [format %.6e [expr {sqrt(1e-21 + 2e-24 + 2.5e-22 + 1.25e-25)}]]

test model-edge-order {the sum does not depend on the order of the edges} -body {
    set a [edge 1 rise 8e-24 2e-6 1e-9]
    set b [edge 2 fall 3e-24 7e-6 3e-9]
    expr {[model::period_jitter [list $a $b]] == [model::period_jitter [list $b $a]]}
} -result 1

test model-missing-key {an edge without its theta fails} -body {
    failure { model::period_jitter [list [dict create stage 1 edge rise density 1e-24 current 1e-6]] }
} -result "error: model: an edge lacks its theta"

test model-no-edges {no edges fail} -body {
    failure { model::period_jitter {} }
} -result "error: model: no edges to sum"

test model-committed-edges {the committed edges, printed to four digits, give the bench's 25.38 ps to three} -body {
    set edges [split [string trim [ngspice::slurp [file join $cases edges.txt]]] \n]
    set edges [lmap line $edges {if {[string match #* $line]} continue; set line}]
    format %.3g [expr {[model::period_jitter $edges] * 1e12}]
} -result 25.4

# The planted slew_flip, on a copy of the model: the committed edges of the worked example's
# run must move by more than a factor of 2
test model-slew-flip {the slew_flip patch moves the prediction more than a factor of 2} -body {
    set copy [file join $work slew_flip]
    file mkdir [file join $copy enaros]
    file copy -force [file join $root enaros model.tcl] [file join $copy enaros model.tcl]
    exec patch -p1 -d $copy -i [file join $root tests faults slew_flip.patch]
    set edges [split [string trim [ngspice::slurp [file join $cases edges.txt]]] \n]
    set edges [lmap line $edges {if {[string match #* $line]} continue; set line}]
    set clean [model::period_jitter $edges]
    set flipped [interp create]
    $flipped eval [list source [file join $copy enaros model.tcl]]
    set patched [$flipped eval [list model::period_jitter $edges]]
    interp delete $flipped
    expr {$patched > 2 * $clean || $patched < $clean / 2}
} -result 1

# ring nodes

test nodes-flat {a flat netlist: pieces and stage nets found by name} -body {
    set nodes [jitter::nodes [netlist::read [file join $cases flat.spice]] ro_steal5]
    list [dict get $nodes ring3] [dict get $nodes vc2] [dict get $nodes vbn] [dict get $nodes flat]
} -result {xdut.ring3 xdut.xstage2_vc xdut.vbn 1}

test nodes-hierarchical {the schematic: the same ring nodes, switch gates inside the stages} -body {
    set nodes [jitter::nodes [netlist::read $schematic] ro_steal5]
    list [dict get $nodes ring3] [dict get $nodes vc2] [dict get $nodes flat]
} -result {xdut.ring3 xdut.xstage2.vc 0}

test nodes-missing {every missing ring node is named} -body {
    failure { jitter::nodes [netlist::read [file join $cases missing.spice]] ro_steal5 }
} -result "error: jitter: the netlist of ro_steal5 has no node ring3, ring4"

test nodes-no-gate {a stage without a switch gate fails} -body {
    failure { jitter::nodes [netlist::read [file join $cases no_vc.spice]] ro_steal5 }
} -result "error: jitter: the netlist of ro_steal5 has no switch gate for stage 3 (xstage3_vc or xstage3.vc)"

test nodes-no-cell {a netlist without the cell fails} -body {
    failure { jitter::nodes [netlist::read [file join $cases flat.spice]] nocell }
} -result "error: netlist: no subcircuit nocell in [file join $cases flat.spice]"

test caps-pieces {capacitance summed over a net's pieces, a coupling capacitor on both nets} -body {
    set caps [netlist::capacitance [netlist::read [file join $cases flat.spice]] ro_steal5 {ring1 ring2 xstage1_vc xstage1_a}]
    lmap {net farads} $caps {format "%s %.3e" $net $farads}
} -result {{ring1 4.000e-15} {ring2 2.000e-15} {xstage1_vc 4.000e-16} {xstage1_a 1.000e-16}}

test stage-caps {a stage's nets under the fixture's names: out for its ring node, inner nets by name} -body {
    set caps [netlist::capacitance [netlist::read [file join $cases flat.spice]] ro_steal5 {ring1 xstage1_vc xstage1_a}]
    set found [jitter::stage_caps $caps 1 {vc a}]
    lmap {node farads} $found {format "%s %.1e" $node $farads}
} -result {{out 4.0e-15} {vc 4.0e-16} {a 1.0e-16}}

test stage-caps-missing {a stage net that the extracted netlist lacks fails, naming it} -body {
    failure { netlist::capacitance [netlist::read [file join $cases flat.spice]] ro_steal5 {ring1 xstage1_vc xstage1_p1} }
} -result "error: netlist: net xstage1_p1 has no piece in subcircuit ro_steal5 of [file join $cases flat.spice]"

# waveforms

test crossings-rise-fall {rising and falling crossings, interpolated} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 1 0}
    list [jitter::crossings $times $values 1.5 rise] [jitter::crossings $times $values 1.5 fall]
} -result {1.5 2.5}

test edge-time-rise {10 to 90 % of a 1 V ramp over 10 ns takes 8 ns} -body {
    format %.3f [expr {[jitter::edge_time {0 10 20 30} {0 1 1 0} 1.0 rise 0] * 1}]
} -result 8.000

test edge-time-fall {the falling edge of the same waveform, 10 ns to fall, takes 8 ns} -body {
    format %.3f [jitter::edge_time {0 10 20 30} {0 1 1 0} 1.0 fall 0]
} -result 8.000

test edge-time-none {no whole edge after the settling time fails} -body {
    failure { jitter::edge_time {0 10 20 30} {0 1 1 0} 1.0 rise 5 }
} -result "error: jitter: no whole rise edge after 5 s"

test periods-skip {the first periods are dropped, the rest counted} -body {
    # rises through 0 at 0.5, 2.25, 4.75, 8.25 and 12.75 give periods 1.75, 2.5, 3.5, 4.5
    set times {0 1 1.5 3 3.5 6 6.5 10 10.5 15 15.5}
    set values {-1 1 -1 1 -1 1 -1 1 -1 1 -1}
    jitter::periods $times $values 0.0 1 2
} -result {2.5 3.5}

test periods-short {too few periods fail} -body {
    set times {0 1 1.5 3 3.5 6}
    set values {-1 1 -1 1 -1 1}
    failure { jitter::periods $times $values 0.0 1 2 }
} -result "error: jitter: out rose 3 times, 2 periods, fewer than 1 to skip and 2 to measure"

test spread {sample standard deviation} -body {
    format %.6f [jitter::spread {1 2 3 4}]
} -result 1.290994

test spread-one {one period gives no spread} -body {
    failure { jitter::spread {1} }
} -result "error: jitter: 1 periods give no spread"

test mean-ramp {the mean of a ramp over the whole table, from a sample to the end and between samples} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 3 4}
    list [jitter::mean $times $values 0 4] [jitter::mean $times $values 1 4] [jitter::mean $times $values 0.5 1.5]
} -result {2.0 2.5 1.0}

test mean-triangle {the mean of a triangle wave over one and two whole periods and over partial spans} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    # 0.375 + 0.5 + 0.5 + 0.375 over 3 from 0.5 to 3.5
    list [jitter::mean $times $values 0 2] [jitter::mean $times $values 0 4] [jitter::mean $times $values 0.5 1.5] \
        [jitter::mean $times $values 0.25 1] [format %.6f [jitter::mean $times $values 0.5 3.5]]
} -result {0.5 0.5 0.75 0.625 0.583333}

test mean-no-span {a span of zero length fails, and so does a reversed one} -body {
    list [failure { jitter::mean {0 1 2} {0 1 2} 1 1 }] [failure { jitter::mean {0 1 2} {0 1 2} 1.5 1 }]
} -result {{error: jitter: no time span to average over, from 1 s to 1 s} {error: jitter: no time span to average over, from 1.5 s to 1 s}}

test mean-outside {a span just past either end of the table fails} -body {
    list [failure { jitter::mean {0 1 2} {0 1 2} -0.001 1 }] [failure { jitter::mean {0 1 2} {0 1 2} 1 2.001 }]
} -result {{error: jitter: the span from -0.001 s to 1 s lies outside the table} {error: jitter: the span from 1 s to 2.001 s lies outside the table}}

test mean-garbled {a value that is no number fails, and so does a time} -body {
    list [failure { jitter::mean {0 1 2} {0 x 2} 0 2 }] [failure { jitter::mean {0 1 2} {0 1 2} 0 end }]
} -match glob -result {{error: *} {error: *}}

test mean-lengths {times and values of unequal length fail} -body {
    failure { jitter::mean {0 1 2 3 4} {0 1 2 3 4 5 6} 0 4 }
} -result "error: jitter: 5 times against 7 values"

test table-garbled {a garbled value in a table fails} -body {
    set path [file join $work garbled.txt]
    set file [open $path w]
    puts $file "time v(out)\n0 0\n1e-9 x\n"
    close $file
    failure { wave::table $path }
} -result "error: garbled.txt: line 3 holds 'x', which is no number"

test table-short-line {a line short of a column fails} -body {
    set path [file join $work short.txt]
    set file [open $path w]
    puts $file "time v(out)\n0 0\n1e-9\n"
    close $file
    failure { wave::table $path }
} -result "error: short.txt: line 3 has 1 fields for 2 columns"

test table-missing {a missing table fails} -body {
    failure { wave::table [file join $work none.txt] }
} -result "error: no data file none.txt in $work"

test supply-missing {a header without vdd fails} -body {
    set path [file join $work header.spice]
    set file [open $path w]
    puts $file ".temp 27"
    close $file
    failure { jitter::supply $path }
} -result "error: jitter: [file join $work header.spice] sets no .param vdd"

# A synthetic ring in arbitrary time units: every edge ramps over 1 unit and starts 1 unit after
# the one before it, so theta is 1 for every edge at a threshold of 0.5 and the period is 10.
# shifts holds {stage direction period amount}: that edge and every later one move by amount.
proc ring_table {shifts} {
    set starts {}
    for {set m 0} {$m < 9} {incr m} {
        for {set e 0} {$e < 10} {incr e} {
            set stage [expr {$e % 5 + 1}]
            set direction [expr {($e / 5 + $e % 5) % 2 ? "fall" : "rise"}]
            lappend starts [list [expr {10 * $m + $e}] $stage $direction $m]
        }
    }
    set moved {}
    set offset 0.0
    foreach start $starts {
        lassign $start t stage direction period
        foreach shift $shifts {
            if {[lrange $shift 0 2] eq [list $stage $direction $period]} {
                set offset [expr {$offset + [lindex $shift 3]}]
            }
        }
        lappend moved [list [expr {$t + $offset}] $stage $direction]
    }
    set table [dict create time {}]
    for {set k 1} {$k <= 5} {incr k} { dict set table v(xdut.ring$k) {} }
    for {set i 0} {$i <= 1800} {incr i} {
        set t [expr {$i * 0.05}]
        dict lappend table time $t
        for {set k 1} {$k <= 5} {incr k} {
            # ring1 starts low, so the level before its first edge is 0 for rising stages
            set level [expr {$k % 2 ? 0.0 : 1.0}]
            foreach edge $moved {
                lassign $edge t0 stage direction
                if {$stage != $k || $t < $t0} { continue }
                set part [expr {min(1.0, $t - $t0)}]
                set level [expr {$direction eq "rise" ? $part : 1.0 - $part}]
            }
            dict lappend table v(xdut.ring$k) $level
        }
    }
    return $table
}
set ring_nodes {ring1 xdut.ring1 ring2 xdut.ring2 ring3 xdut.ring3 ring4 xdut.ring4 ring5 xdut.ring5}

test pairs-theta {every settled edge pairs its input's crossing with its output's, 1 unit apart} -body {
    set pairs [jitter::pairs [ring_table {}] $ring_nodes 3 rise {0.5 0.5 0.5 0.5 0.5} 10]
    list [llength $pairs] [lmap pair $pairs {format %.3f [expr {[lindex $pair 1] - [lindex $pair 0]}]}]
} -result {8 {1.000 1.000 1.000 1.000 1.000 1.000 1.000 1.000}}

# Stage 3 rises at 12 and stage 4 falls at 13 in the first settled period. At 0.5 of theta and a
# settled time of 10, stage 4's place at 23 is the first after 22.5, and its positive charge
# holds the ring back 0.03, which moves stage 3's place on to 42.03.
proc charged_edges {} {
    set base [ring_table {}]
    set thresholds {0.5 0.5 0.5 0.5 0.5}
    list [dict create stage 4 edge fall current -2.0 pairs [jitter::pairs $base $::ring_nodes 4 fall $thresholds 10]] \
        [dict create stage 3 edge rise current 1.0 pairs [jitter::pairs $base $::ring_nodes 3 rise $thresholds 10]]
}

# Edges of the synthetic ring, each direction's current 1 in its own sense
proc ring_edges {stages directions} {
    set base [ring_table {}]
    set edges {}
    foreach stage $stages {
        foreach direction $directions {
            lappend edges [dict create stage $stage edge $direction current [expr {$direction eq "rise" ? 1.0 : -1.0}] \
                pairs [jitter::pairs $base $::ring_nodes $stage $direction {0.5 0.5 0.5 0.5 0.5} 10]]
        }
    }
    return $edges
}

# A hand-made edge with one pair of input and output crossings
proc timed_edge {stage direction current t_in t_out} {
    dict create stage $stage edge $direction current $current pairs [list [list $t_in $t_out]]
}

# Numbers rounded to four decimals, so that a sum off by a rounding error reads as its hand value
proc rounded {values} {
    lmap value $values {expr {round($value * 1e4) / 1e4}}
}

# Stage, edge and rounded charge of each charge of a plan
proc charges {plan} {
    lmap charge $plan {list [dict get $charge stage] [dict get $charge edge] [rounded [dict get $charge charge]]}
}

test fractions {cells of a quarter theta from half a theta before to half a theta after} -body {
    jitter::fractions 4
} -result {-0.375 -0.125 0.125 0.375 0.625 0.875 1.125 1.375}

# charged runs: step cap and deck split

test charged-step-shortest {a fiftieth of the shortest edge, rounded down to whole picoseconds, whichever order the edges come in} -body {
    list [noise::step {180e-12 120e-12 260e-12} 50] [noise::step {260e-12 180e-12 120e-12} 50] \
        [noise::step {120e-12 260e-12 180e-12} 50] [noise::step {149e-12} 50]
} -result {2e-12 2e-12 2e-12 2e-12}

test charged-step-limit {an edge of 50 ps gives 1 ps, and one just under fails for want of a whole picosecond} -body {
    list [noise::step {50e-12 300e-12} 50] [failure { noise::step {300e-12 49.9e-12} 50 }]
} -result {1e-12 {error: noise: the shortest edge, 4.99e-11 s, leaves no whole picosecond in a 50th of it}}

test charged-step-garbled {no edges fail, and so does an edge that is no number} -body {
    list [failure { noise::step {} 50 }] [failure { noise::step {120e-12 12ps} 50 }]
} -match glob -result {{error: *} {error: *}}

test decks-eight {8 fractions give two decks of 4 neighbouring cells} -body {
    jitter::decks [jitter::fractions 4]
} -result {{-0.375 -0.125 0.125 0.375} {0.625 0.875 1.125 1.375}}

test decks-odd {3 fractions give decks of 2 and 1} -body {
    jitter::decks {0.25 0.5 0.75}
} -result {{0.25 0.5} 0.75}

test decks-one {one fraction gives one deck} -body {
    jitter::decks 0.5
} -result {0.5}

test decks-none {no fractions fail} -body {
    failure { jitter::decks {} }
} -result "error: jitter: no cells to split into decks"

# charged runs: plan

test plan-charged-edges {at 0.5 of theta stage 4 comes first, each charge is 3 % of theta times |I_net| and the drift moves stage 3's place} -body {
    lmap charge [jitter::plan [charged_edges] 0.5 10 10] {
        list [dict get $charge stage] [dict get $charge edge] [dict get $charge fraction] \
            [rounded [dict get $charge time]] [rounded [dict get $charge charge]] [dict get $charge width]
    }
} -result {{4 fall 0.5 23.0 0.06 1e-11} {3 rise 0.5 42.03 0.03 1e-11}}

test plan-order {the earliest next place takes the next charge, whichever order the edges come in} -body {
    set forward [jitter::plan [charged_edges] 0.5 10 10]
    set backward [jitter::plan [lreverse [charged_edges]] 0.5 10 10]
    list [lmap charge $forward {dict get $charge stage}] [expr {$forward eq $backward}]
} -result {{4 3} 1}

test plan-every-edge {every edge once a fraction, in time order, 1.25 periods apart, the first 1.25 periods after the settled time} -body {
    set plan [jitter::plan [ring_edges {1 2 3 4 5} {rise fall}] {0.125 0.875} 10 10]
    set keys [lmap charge $plan {list [dict get $charge fraction] [dict get $charge stage] [dict get $charge edge]}]
    set gaps [lmap a [lrange $plan 0 end-1] b [lrange $plan 1 end] {expr {[dict get $b time] - [dict get $a time]}}]
    list [llength $plan] [llength [lsort -unique $keys]] [lsort -unique [lmap charge $plan {dict get $charge fraction}]] \
        [expr {[tcl::mathfunc::min {*}$gaps] >= 12.5 - 1e-9}] [expr {[dict get [lindex $plan 0] time] >= 22.5}]
} -result {20 20 {0.125 0.875} 1 1}

test plan-settled-limit {a place exactly 1.25 periods after the settled time is taken, and one a hair earlier waits a period} -body {
    set edge [timed_edge 4 fall -2.0 12.5 13.5]
    list [rounded [dict get [lindex [jitter::plan [list $edge] 0.5 10 10.5] 0] time]] \
        [rounded [dict get [lindex [jitter::plan [list $edge] 0.5 10 10.500001] 0] time]]
} -result {23.0 33.0}

test plan-same-sense {three rising edges in a row take alternate signs} -body {
    charges [jitter::plan [ring_edges {1 3 5} rise] 0.5 10 10]
} -result {{5 rise 0.03} {1 rise -0.03} {3 rise 0.03}}

# A balance of both directions together would give stage 3 a positive charge, since stage 2's
# falling edge has already brought the ring back to its aim.
test plan-fall-between {a falling edge between two rising ones leaves the rising edges' alternation alone} -body {
    charges [jitter::plan [list {*}[ring_edges {1 3} rise] {*}[ring_edges 2 fall]] 0.5 10 10]
} -result {{1 rise 0.03} {2 fall 0.03} {3 rise -0.03}}

# Stage 1's place at 2.82 ns comes first. Its positive charge brings the ring 19.2 ps forward,
# so stage 2's place moves from 1.08 ns to 1.0608 ns and three periods on, past 5.32 ns.
test plan-seconds {charges in seconds of 3 % of theta times |I_net|, each min(10 ps, theta/32) wide} -body {
    set edges [list [timed_edge 2 fall -3e-6 1.0e-9 1.16e-9] [timed_edge 1 rise 2e-6 0.5e-9 1.14e-9]]
    lmap charge [jitter::plan $edges 0.5 2e-9 0] {
        list [dict get $charge stage] {*}[lmap name {time charge width} {format %.5g [dict get $charge $name]}]
    }
} -result {{1 2.82e-09 3.84e-17 1e-11} {2 7.0608e-09 1.44e-17 5e-12}}

test plan-width-limit {the width is theta/32 up to 320 ps of theta and 10 ps past it} -body {
    lmap theta {319e-12 321e-12} {
        format %.6g [dict get [lindex [jitter::plan [list [timed_edge 1 rise 1e-6 0 $theta]] 0.5 2e-9 0] 0] width]
    }
} -result {9.96875e-12 1e-11}

test plan-missing {an edge without its crossings fails, and so does one with none} -body {
    list [failure { jitter::plan [list [dict create stage 4 edge fall current -2.0]] 0.5 10 10 }] \
        [failure { jitter::plan [list [dict create stage 4 edge fall current -2.0 pairs {}]] 0.5 10 10 }]
} -match glob -result {{error: *} {error: *}}

# charged runs: deck

test plan-empty {no edges or no cells to place charges on fail} -body {
    list [failure { jitter::plan {} 0.5 10 10 }] [failure { jitter::plan [charged_edges] {} 10 10 }]
} -result {{error: jitter: no edges or no cells to place charges on} {error: jitter: no edges or no cells to place charges on}}

test charged-deck {one triangle a charge on the stage's node, peaking at the charge over the width, and a run at the step cap to 1.5 periods past the last charge} -body {
    set edges [list [timed_edge 2 fall -3e-6 1.0e-9 1.16e-9] [timed_edge 1 rise 2e-6 0.5e-9 1.14e-9]]
    set lines [split [jitter::charged_deck header.spice cells.spice ro_steal5 $ring_nodes [jitter::plan $edges 0.5 2e-9 0] 2e-9 1e-12] \n]
    list [lsearch -all -inline -glob $lines icharge*] [lsearch -inline -glob $lines tran*]
} -result {{{icharge1 0 xdut.ring1 pwl(0 0 2.810000e-09 0 2.820000e-09 3.840000e-06 2.830000e-09 0)} {icharge2 0 xdut.ring2 pwl(0 0 7.055800e-09 0 7.060800e-09 2.880000e-06 7.065800e-09 0)}} {tran 1.000000e-12 1.006080e-08 0 1.000000e-12}}

test charged-deck-fractions {a deck of two fractions names both in its title and puts a stage's charges in time order on one line} -body {
    set lines [split [jitter::charged_deck header.spice cells.spice ro_steal5 $ring_nodes [jitter::plan [charged_edges] {0.5 -0.375} 10 10] 10 0.05] \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines icharge3*]
} -result {{* jitter: 4 charges at -0.375/0.500 of their edges' theta, for the crossing sensitivity} {icharge3 0 xdut.ring3 pwl(0 0 4.203000e+01 0 4.203000e+01 3.000000e+09 4.203000e+01 0 6.112500e+01 0 6.112500e+01 -3.000000e+09 6.112500e+01 0)}}

test ring-probes {the charged and reference runs save the five ring nodes only} -body {
    jitter::ring_probes [dict merge $ring_nodes {vbp xdut.vbp vbn xdut.vbn vc1 xdut.xstage1_vc flat 1}]
} -result {v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)}

# charged runs: reference and phases

test reference-last {each node's last crossing in each direction, through the next stage's threshold} -body {
    set reference [jitter::reference [ring_table {}] $ring_nodes {0.5 0.5 0.5 0.5 0.25}]
    dict map {key time} $reference {rounded $time}
} -result {1,rise 80.5 1,fall 85.5 2,rise 86.5 2,fall 81.5 3,rise 82.5 3,fall 87.5 4,rise 88.25 4,fall 83.75 5,rise 84.5 5,fall 89.5}

test reference-never {a node that never crosses the next stage's threshold fails, naming it} -body {
    failure { jitter::reference [ring_table {}] $ring_nodes {0.5 0.5 0.5 1.5 0.5} }
} -result "error: jitter: ring3 of the reference run never crosses 1.5 V (rise)"

test reference-one-way {a node that rises once and never falls fails on the falling crossing} -body {
    set table [ring_table {}]
    dict set table v(xdut.ring3) [lmap time [dict get $table time] {expr {min(1.0, max(0.0, $time - 2))}}]
    failure { jitter::reference $table $ring_nodes {0.5 0.5 0.5 0.5 0.5} }
} -result "error: jitter: ring3 of the reference run never crosses 0.5 V (fall)"

test phases-shift {a shift of stage 3's rise in period 3 shows at that crossing and every later one, 0 before} -body {
    set thresholds {0.5 0.5 0.5 0.5 0.5}
    set reference [jitter::reference [ring_table {}] $ring_nodes $thresholds]
    set phases [jitter::phases [ring_table {{3 rise 3 -0.03}}] $ring_nodes $thresholds $reference 10]
    set before [lmap phase $phases {if {[lindex $phase 0] < 32} { rounded [lindex $phase 1] } else continue}]
    set after [lmap phase $phases {if {[lindex $phase 0] >= 32} { rounded [lindex $phase 1] } else continue}]
    list [llength $phases] [llength $before] [lsort -unique $before] [lsort -unique $after] [rounded [lindex $phases 32 0]]
} -result {90 32 0.0 -0.03 32.47}

test phases-missing {a charged run without a ring node fails} -body {
    set thresholds {0.5 0.5 0.5 0.5 0.5}
    set reference [jitter::reference [ring_table {}] $ring_nodes $thresholds]
    set table [ring_table {}]
    dict unset table v(xdut.ring5)
    failure { jitter::phases $table $ring_nodes $thresholds $reference 10 }
} -match glob -result "error: *v(xdut.ring5)*"

test phase-before-last {the phase at the last crossing before a time, a crossing at the time itself not counted} -body {
    set phases {{1.0 0.0} {2.0 0.1} {3.0 0.2}}
    list [jitter::phase_before $phases 2.5 0 "a test step"] [jitter::phase_before $phases 3.0 0 "a test step"]
} -result {0.1 0.1}

test phase-before-earliest {a crossing at the earliest time is read, and with the earliest just past it the reading fails naming what it read} -body {
    set phases {{1.0 0.0} {2.0 0.1} {3.0 0.2}}
    list [jitter::phase_before $phases 2.5 2.0 "a test step"] [failure { jitter::phase_before $phases 2.5 2.001 "a test step" }]
} -result {0.1 {error: jitter: the charged run has no ring crossing between 2.001 s and 2.5 s to read a test step}}

test phase-before-none {no crossing before the time fails, and so do no phases} -body {
    list [failure { jitter::phase_before {{1.0 0.0} {2.0 0.1}} 1.0 0 "the phase before the first charge" }] \
        [failure { jitter::phase_before {} 1.0 0 "the phase before the first charge" }]
} -result {{error: jitter: the charged run has no ring crossing between 0 s and 1 s to read the phase before the first charge} {error: jitter: the charged run has no ring crossing between 0 s and 1 s to read the phase before the first charge}}

# charged runs: sensitivities

# The phases of a charged synthetic ring against the unshifted one
proc charged_phases {shifts} {
    set thresholds {0.5 0.5 0.5 0.5 0.5}
    set reference [jitter::reference [ring_table {}] $::ring_nodes $thresholds]
    jitter::phases [ring_table $shifts] $::ring_nodes $thresholds $reference 10
}

proc sensitivity_values {found} {
    dict map {key h} $found {rounded $h}
}

# Stage 4's charge of 0.06 at 23 holds the ring back 0.015, so h is 0.25. Stage 3's charge of
# 0.03 at 42.03 brings it 0.03 forward, so h is 1. Each shift lands on the edge that its charge
# sits in.
test sensitivity-value {h is the ring's phase step over the charge, for a falling and a rising edge} -body {
    set plan [jitter::plan [charged_edges] 0.5 10 10]
    sensitivity_values [jitter::sensitivities [charged_phases {{4 fall 2 0.015} {3 rise 4 -0.03}}] $plan 10]
} -result {0.500,4,fall 0.25 0.500,3,rise 1.0}

test sensitivity-wrong-way {inside theta, a charge that moves a rising edge later fails} -body {
    set plan [jitter::plan [charged_edges] 0.5 10 10]
    failure { jitter::sensitivities [charged_phases {{4 fall 2 0.015} {3 rise 4 0.03}}] $plan 10 }
} -result "error: jitter: a charge at 0.500 of stage 3's rise edge moved the ring 0.03 s the wrong way"

test sensitivity-no-step {inside theta, a charge that leaves the ring where it was fails too} -body {
    set plan [jitter::plan [charged_edges] 0.5 10 10]
    failure { jitter::sensitivities [charged_phases {{4 fall 2 0.015}}] $plan 10 }
} -match glob -result "error: jitter: a charge at 0.500 of stage 3's rise edge moved the ring * s the wrong way"

# At 1.375 of theta stage 3's place at 22.875 comes first and stage 4's at 43.845, each just
# after the edge's own crossing, so the shifts land on the edges a period later.
test sensitivity-outside {outside theta a step the wrong way is kept, with its sign} -body {
    set plan [jitter::plan [charged_edges] 1.375 10 10]
    sensitivity_values [jitter::sensitivities [charged_phases {{3 rise 3 0.03} {4 fall 5 0.015}}] $plan 10]
} -result {1.375,3,rise -1.0 1.375,4,fall 0.25}

test sensitivity-keys {keys are fraction,stage,edge with the fraction to three decimals, and outside theta no step gives h of 0} -body {
    set plan [jitter::plan [charged_edges] 1.5 10 10]
    sensitivity_values [jitter::sensitivities [charged_phases {}] $plan 10]
} -result {1.500,3,rise 0.0 1.500,4,fall 0.0}

# Stage 3's rise in period 5, 3 late, takes every crossing out of the window from 52.03 to
# 54.53 in which the step of stage 3's charge is read.
test sensitivity-lost {a charged run without a crossing to read a step from fails, naming the charge} -body {
    set plan [jitter::plan [charged_edges] 0.5 10 10]
    failure { jitter::sensitivities [charged_phases {{4 fall 2 0.015} {3 rise 5 3.0}}] $plan 10 }
} -result "error: jitter: the charged run has no ring crossing between 52.03 s and 54.53 s to read the step of the charge at 0.500 of stage 3's rise edge"

test sensitivity-no-plan {no charges fail} -body {
    failure { jitter::sensitivities [charged_phases {}] {} 10 }
} -match glob -result "error: *"

test effective-theta {a sensitivity of 1/I_net over theta keeps theta; 0.6 of it gives 0.36 theta} -body {
    list [format %.4g [jitter::effective_theta 2e-9 4e-6 {250000 250000} 2]] \
        [format %.4g [jitter::effective_theta 2e-9 4e-6 {150000 150000} 2]]
} -result {2e-09 7.2e-10}

test weighted-mean {the weights pull the mean toward the heavier edge, in either order} -body {
    list [noise::weighted_mean {3e-24 6e-24} {3 1}] [noise::weighted_mean {6e-24 3e-24} {1 3}]
} -result {3.75e-24 3.75e-24}

test weighted-mean-zero {a weight of zero fails} -body {
    failure { noise::weighted_mean {3e-24 6e-24} {1 0} }
} -result "error: noise: weight '0' is not a positive number"

test key-pdk-file {a file that the header reaches through .include enters the key} -body {
    set models [file join $work key_models.spice]
    set header [file join $work key_header.spice]
    set file [open $models w]
    puts $file "* models\n.param a=1"
    close $file
    set file [open $header w]
    puts $file ".include \"$models\"\n.lib \"$models\" tt\n.lib tt\n.param vdd=1.8"
    close $file
    set deck "* run\n.include \"[file normalize $header]\""
    set before [jitter::key $deck [list $header]]
    set file [open $models w]
    puts $file "* models\n.param a=2"
    close $file
    expr {$before eq [jitter::key $deck [list $header]]}
} -result 0

test key-missing-include {a header that includes a missing file fails} -body {
    set header [file join $work key_missing.spice]
    set file [open $header w]
    puts $file ".include \"[file join $work none.spice]\""
    close $file
    failure { jitter::key "* run" [list $header] }
} -match glob -result "error: jitter: * includes *none.spice, which is missing"

# sources and cache

test noisy-netlist {one source on each ring node, inside the cell only} -body {
    set text [jitter::noisy_netlist [ngspice::slurp [file join $cases flat.spice]] ro_steal5 {1e-7 2e-7 3e-7 4e-7 5e-7} 1.38e-10]
    set lines [split $text \n]
    set at [lsearch -regexp $lines {^inoise3 }]
    list [lindex $lines $at] [string match -nocase .ends* [lindex $lines [expr {$at + 3}]]]
} -result {{inoise3 vss ring3 dc 0 trnoise(3.000000e-07 1.380000e-10 0 0)} 1}

test noisy-netlist-case {a cell named in capitals takes its sources, as ngspice folds case} -body {
    set text [jitter::noisy_netlist ".SUBCKT RO_STEAL5 en out vdd vss\nr1 en out 1k\n.ENDS" ro_steal5 {1 2 3 4 5} 1e-10]
    regexp -all -line {^inoise[1-5] } $text
} -result 5

test noisy-netlist-no-ends {a cell without .ends fails} -body {
    failure { jitter::noisy_netlist ".subckt ro_steal5 en out vdd vss\nr1 en out 1k" ro_steal5 {1 2 3 4 5} 1e-10 }
} -result "error: jitter: no .ends of ro_steal5 to place the sources before"

test noise-deck {the noise deck sets trtol to 2 ahead of its control block and saves v(out) only} -body {
    set lines [split [jitter::noise_deck "floor run" header.spice cells.spice ro_steal5 2e-11 1e-7] \n]
    list [lsearch -all -inline -glob $lines .option*] \
        [expr {[lsearch -exact $lines ".option trtol=2"] < [lsearch -exact $lines .control]}] \
        [lsearch -all -inline -glob $lines save*] [lsearch -inline -glob $lines wrdata*]
} -result {{{.option klu} {.option trtol=2}} 1 {{save v(out)}} {wrdata out.txt v(out)}}

test key-paths {the key follows the included files' contents, not their paths} -body {
    set first [file join $work key_a.spice]
    set second [file join $work key_b.spice]
    foreach path [list $first $second] {
        set file [open $path w]
        puts $file "r1 a 0 1k"
        close $file
    }
    set deck_a "* run\n.include \"[file normalize $first]\""
    set deck_b "* run\n.include \"[file normalize $second]\""
    set same [expr {[jitter::key $deck_a [list $first]] eq [jitter::key $deck_b [list $second]]}]
    set file [open $second w]
    puts $file "r1 a 0 2k"
    close $file
    list $same [expr {[jitter::key $deck_a [list $first]] eq [jitter::key $deck_b [list $second]]}]
} -result {1 0}

# A stored run is read back without ngspice; a stored file of the wrong length or with a
# garbled period fails
proc stored {name periods} {
    set cache [file join $::work cache_$name]
    file mkdir $cache
    set deck "* jitter: $name"
    set file [open [file join $cache [jitter::key $deck {}].periods] w]
    puts $file "# periods (s) of a hand-written case\n[join $periods \n]"
    close $file
    return [list $cache [list [list $name $deck [llength $periods]]]]
}

test cache-hit {a stored run is reused} -body {
    lassign [stored hit {2.31e-08 2.32e-08 2.30e-08}] cache runs
    dict get [jitter::noise_runs [file join $work dir_hit] $cache $runs {} 1.8 10 1] hit
} -output "*reused*" -match glob -result {2.31e-08 2.32e-08 2.30e-08}

test cache-hit-counted {a noise run read back counts once as reused and once as counted} -setup {
    set jitter::reused 0
    set jitter::counted 0
} -body {
    lassign [stored counted {2.31e-08 2.32e-08}] cache runs
    jitter::noise_runs [file join $work dir_counted] $cache $runs {} 1.8 10 1
    list $jitter::reused $jitter::counted
} -output "*counted reused*" -match glob -result {1 1}

test cache-count {a stored run of the wrong length fails} -body {
    lassign [stored count {2.31e-08 2.32e-08}] cache runs
    set runs [list [lreplace [lindex $runs 0] 2 2 3]]
    failure { jitter::noise_runs [file join $work dir_count] $cache $runs {} 1.8 10 1 }
} -match glob -result "error: jitter: * holds 2 periods, not 3"

test cache-garbled {a garbled stored period fails} -body {
    lassign [stored garbled {2.31e-08 x 2.30e-08}] cache runs
    failure { jitter::noise_runs [file join $work dir_garbled] $cache $runs {} 1.8 10 1 }
} -match glob -result "error: jitter: unreadable period 'x' in *"

# A stored set of sensitivities is read back without ngspice. The stand-in reference run is the
# synthetic ring: ring1 rises through 0.5 at 0.5, 10.5 and on, so the charges are placed after
# a settled time of 20.5, stage 4's at 33 and stage 3's at 52.03.
proc sensitivity_case {name} {
    set cache [file join $::work sensitivity_$name]
    file mkdir $cache
    set header [file join $cache header.spice]
    set netlist [file join $cache cells.spice]
    foreach path [list $header $netlist] {
        set file [open $path w]
        puts $file "* $name"
        close $file
    }
    set edges [charged_edges]
    set base [ring_table {}]
    set placed [lmap edge $edges {
        dict replace $edge pairs [jitter::pairs $base $::ring_nodes [dict get $edge stage] [dict get $edge edge] {0.5 0.5 0.5 0.5 0.5} 20.5]
    }]
    set deck [jitter::charged_deck $header $netlist ro_steal5 $::ring_nodes [jitter::plan $placed 0.5 10 20.5] 10 0.05]
    set stored [file join $cache [jitter::key $deck [list $header $netlist]].sensitivity]
    return [list $cache $header $netlist $edges $stored]
}

proc stored_sensitivity {name text} {
    lassign [sensitivity_case $name] cache header netlist edges stored
    set file [open $stored w]
    puts $file $text
    close $file
    return [list $cache $header $netlist $edges]
}

proc sensitivity_run {name cache header netlist edges} {
    jitter::sensitivity_runs [file join $::work sensitivity_dir_$name] $cache $header $netlist ro_steal5 $::ring_nodes $edges \
        0.5 {0.5 0.5 0.5 0.5 0.5} 10 1.0 0.05 1
}

# The reference run is stood in for inside each test, so that no cache test runs ngspice
set stand_in {
    rename jitter::noiseless noiseless_saved
    proc jitter::noiseless {args} { ::ring_table {} }
    set jitter::reused 0
    set jitter::counted 0
}
set restore {
    rename jitter::noiseless {}
    rename noiseless_saved jitter::noiseless
}

test sensitivity-cache-hit {a stored charged run is read back, counted and reused once} -setup $stand_in -body {
    lassign [stored_sensitivity hit {0.500,4,fall 0.25 0.500,3,rise 1.0}] cache header netlist edges
    list [sensitivity_run hit $cache $header $netlist $edges] $jitter::reused $jitter::counted
} -cleanup $restore -output "*charged_1 reused*" -match glob -result {{{4,fall 0.25 3,rise 1.0}} 1 1}

test sensitivity-cache-size {a stored charged run with a sensitivity short of the charges fails, and so does one with a sensitivity over} -setup $stand_in -body {
    lassign [stored_sensitivity short {0.500,3,rise 1.0}] cache header netlist edges
    set short [failure { sensitivity_run short $cache $header $netlist $edges }]
    lassign [stored_sensitivity over {0.500,4,fall 0.25 0.500,3,rise 1.0 0.500,2,fall 0.5}] cache header netlist edges
    list $short [failure { sensitivity_run over $cache $header $netlist $edges }]
} -cleanup $restore -match glob -result {{error: jitter: * does not hold one sensitivity for each of the 2 charges} {error: jitter: * does not hold one sensitivity for each of the 2 charges}}

test sensitivity-cache-garbled {a stored charged run that is no list of keys and values fails} -setup $stand_in -body {
    lassign [stored_sensitivity garbled {0.500,4,fall 0.25 0.500,3,rise}] cache header netlist edges
    failure { sensitivity_run garbled $cache $header $netlist $edges }
} -cleanup $restore -match glob -result "error: jitter: * does not hold one sensitivity for each of the 2 charges"

test sensitivity-cache-other {a stored charged run of the right size for other charges fails, naming the missing one} -setup $stand_in -body {
    lassign [stored_sensitivity other {0.125,4,fall 0.25 0.125,3,rise 1.0}] cache header netlist edges
    failure { sensitivity_run other $cache $header $netlist $edges }
} -cleanup $restore -result "error: jitter: no sensitivity for 0.500,4,fall"

# A table as wrdata writes it
proc write_table {path table columns} {
    set rows [list [join $columns]]
    set count [llength [dict get $table [lindex $columns 0]]]
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [join [lmap column $columns {lindex [dict get $table $column] $index}]]
    }
    set file [open $path w]
    puts $file [join $rows \n]
    close $file
}

# The charged run is stood in for by the synthetic ring with its edges moved where the charges
# land, stage 4's fall in period 3 and stage 3's rise in period 5.
set stand_in_run {
    rename ngspice::run_all run_all_saved
    proc ngspice::run_all {runs jobs {solver KLU}} {
        foreach {folder deck} $runs {
            lappend ::drawn [file tail $folder]
            file mkdir $folder
            ::write_table [file join $folder tran.txt] [::ring_table {{4 fall 3 0.015} {3 rise 5 -0.03}}] \
                {time v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)}
        }
    }
    set ::drawn {}
}
set restore_run {
    rename ngspice::run_all {}
    rename run_all_saved ngspice::run_all
}

test sensitivity-cache-number {a stored sensitivity that is no number fails} -setup $stand_in -body {
    lassign [stored_sensitivity number {0.500,4,fall x 0.500,3,rise 1.0}] cache header netlist edges
    failure { sensitivity_run number $cache $header $netlist $edges }
} -cleanup $restore -match glob -result "error: jitter: * holds 'x' for 0.500,4,fall, which is no sensitivity"

test sensitivity-cache-round-trip {a drawn charged run is counted and stored, and the next call reads it back} -setup "$stand_in $stand_in_run" -body {
    lassign [sensitivity_case round_trip] cache header netlist edges
    set first [sensitivity_run round_trip $cache $header $netlist $edges]
    set counts [list $jitter::reused $jitter::counted]
    set second [sensitivity_run round_trip $cache $header $netlist $edges]
    list [lmap values $first {sensitivity_values $values}] $counts [expr {$second eq $first}] \
        $jitter::reused $jitter::counted $::drawn
} -cleanup "$restore $restore_run" -output "*charged_1 reused*" -match glob -result {{{4,fall 0.25 3,rise 1.0}} {0 1} 1 1 2 charged_1}

test store-read-back {a stored run's periods read back as written} -body {
    set path [file join $work store case.periods]
    jitter::store $path "# periods of a hand-written case\n2.31e-08\n2.32e-08"
    list [jitter::read_periods $path] [file exists $path.part]
} -result {{2.31e-08 2.32e-08} 0}

# figures and their limits

test floor-inside {a floor just under a tenth of the noisy spread passes} -body {
    jitter::judge_floor 0.9999e-12 10e-12
} -result {}

test floor-past {a floor at a tenth of the noisy spread fails} -body {
    failure { jitter::judge_floor 1.0e-12 10e-12 }
} -match glob -result "error: jitter: the noiseless spread, 1.000 ps, is not below a tenth of the noisy 10.000 ps*"

test model-error-both {the error is the absolute difference over the simulated figure, either way} -body {
    list [format %.3f [jitter::model_error 12e-12 10e-12]] [format %.3f [jitter::model_error 8e-12 10e-12]]
} -result {20.000 20.000}

# options

test options-missing {a missing option is named} -body {
    failure { jitter::options {--netlist a --header b --cell c --dir d} }
} -result "error: jitter: --schematic is missing"

test options-unknown {an unknown option fails} -body {
    failure { jitter::options {--seed 1} }
} -result "error: jitter: unknown option --seed"

test options-count {a count that is not a positive integer fails} -body {
    set file [file join $cases flat.spice]
    failure { jitter::options [list --netlist $file --header $file --cell c --schematic $file --dir d --periods 0] }
} -result "error: jitter: --periods wants a positive count, not '0'"

test options-odd-cells {an odd number of cells fails, since the cells straddle theta evenly} -body {
    set file [file join $cases flat.spice]
    failure { jitter::options [list --netlist $file --header $file --cell c --schematic $file --dir d --cells 3] }
} -result "error: jitter: --cells wants an even count, not 3"

# decks: a threshold sweep that finds nothing, a fixture whose kit is not on this machine

test threshold-none {a sweep with no crossing fails} -body {
    set header [file join $work tt.spice]
    set file [open $header w]
    puts $file ".temp 27\n.param vdd=1.8"
    close $file
    failure { fixture::threshold [file join $work threshold_none] $header [file join $cases offset.spice] offset {vdd 1.8} }
} -match glob -result "error: *threshold*"

test fixture-nokit {a header naming a kit that is not here fails with ngspice's message} -body {
    set header [file join $work nokit.spice]
    set file [open $header w]
    puts $file ".lib \"[file join $::env(PDK_ROOT) nokit libs.tech combined nokit.lib.spice]\" tt\n.temp 27\n.param vdd=1.8"
    close $file
    failure { fixture::measure [file join $work nokit] $header $schematic ro_steal5_stage {in 0 vbp 0.69 vbn 0.76 vdd 1.8} 0.85 {vc 0} }
} -match glob -result "error: ngspice failed in *"

cleanupTests
