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

# stage 3 rises at 12 and stage 4 falls at 13 in the first settled period. Stage 3 takes its
# charge two periods later (m = 3) and stage 4 two after that (m = 5); each step is read
# between the edge's crossings a period before and a period after its charge.
proc charged_edges {} {
    set base [ring_table {}]
    set thresholds {0.5 0.5 0.5 0.5 0.5}
    list [dict create stage 4 edge fall current -2.0 pairs [jitter::pairs $base $::ring_nodes 4 fall $thresholds 10]] \
        [dict create stage 3 edge rise current 1.0 pairs [jitter::pairs $base $::ring_nodes 3 rise $thresholds 10]]
}

test fractions {cells of a quarter theta from half a theta before to half a theta after} -body {
    jitter::fractions 4
} -result {-0.375 -0.125 0.125 0.375 0.625 0.875 1.125 1.375}

test charges-signs {charges of 3 % of theta, signs chosen so that the ring does not drift} -body {
    # stage 3's positive charge brings the ring 0.03 forward, so stage 4's falling edge takes a
    # positive charge too, which holds it back by the same
    lmap charge [jitter::charges [charged_edges] 0.5 10] {lmap value $charge {format %.4g $value}}
} -result {{3 32 0.03 1e-11} {4 52.97 0.06 1e-11}}

test charges-same-sense {three rising edges in a row take alternate signs} -body {
    set base [ring_table {}]
    set thresholds {0.5 0.5 0.5 0.5 0.5}
    set edges [lmap stage {1 3 5} {dict create stage $stage edge rise current 1.0 pairs [jitter::pairs $base $::ring_nodes $stage rise $thresholds 10]}]
    lmap charge [jitter::charges $edges 0.5 10] {format %.2f [lindex $charge 2]}
} -result {0.03 -0.03 0.03}

test sensitivity-value {h is the ring's phase step over the charge, for either sense of edge} -body {
    set charged [ring_table {{3 rise 3 -0.03} {4 fall 5 0.015}}]
    set found [jitter::sensitivities $charged $ring_nodes [charged_edges] 0.5 {0.5 0.5 0.5 0.5 0.5} 10]
    list [format %.3f [dict get $found 3,rise]] [format %.3f [dict get $found 4,fall]]
} -result {1.000 0.250}

test sensitivity-wrong-way {inside theta, a charge that moves a rising edge later fails} -body {
    set charged [ring_table {{3 rise 3 0.03} {4 fall 5 0.015}}]
    failure { jitter::sensitivities $charged $ring_nodes [charged_edges] 0.5 {0.5 0.5 0.5 0.5 0.5} 10 }
} -result "error: jitter: a charge at 0.500 of stage 3's rise edge moved the ring 0.03 s the wrong way"

test sensitivity-outside {outside theta the same step is kept, with its sign} -body {
    set charged [ring_table {{3 rise 3 0.03} {4 fall 5 0.015}}]
    set found [jitter::sensitivities $charged $ring_nodes [charged_edges] 1.375 {0.5 0.5 0.5 0.5 0.5} 10]
    format %.3f [dict get $found 3,rise]
} -result -1.000

test sensitivity-lost {an edge that the charged run lacks near its place fails} -body {
    set charged [ring_table {{3 rise 3 -4.0}}]
    failure { jitter::sensitivities $charged $ring_nodes [charged_edges] 0.5 {0.5 0.5 0.5 0.5 0.5} 10 }
} -result "error: jitter: the charged run has no stage 3's rise edge near 42.5 s"

test sensitivity-deck {charges in time order, two periods apart, sized by each edge's current} -body {
    set deck [jitter::sensitivity_deck header.spice cells.spice ro_steal5 $ring_nodes [charged_edges] 0.5 10]
    set lines [split $deck \n]
    list [lsearch -inline -glob $lines icharge3*] [lsearch -inline -glob $lines icharge4*] [lsearch -inline -glob $lines tran*]
} -result {{icharge3 0 xdut.ring3 pwl(0 0 3.200000e+01 0 3.200000e+01 3.000000e+09 3.200000e+01 0)} {icharge4 0 xdut.ring4 pwl(0 0 5.297000e+01 0 5.297000e+01 6.000000e+09 5.297000e+01 0)} {tran 20p 8.850000e+01 0 20p}}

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

test noisy-netlist-no-ends {a cell without .ends fails} -body {
    failure { jitter::noisy_netlist ".subckt ro_steal5 en out vdd vss\nr1 en out 1k" ro_steal5 {1 2 3 4 5} 1e-10 }
} -result "error: jitter: no .ends of ro_steal5 to place the sources before"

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

test cache-count {a stored run of the wrong length fails} -body {
    lassign [stored count {2.31e-08 2.32e-08}] cache runs
    set runs [list [lreplace [lindex $runs 0] 2 2 3]]
    failure { jitter::noise_runs [file join $work dir_count] $cache $runs {} 1.8 10 1 }
} -match glob -result "error: jitter: * holds 2 periods, not 3"

test cache-garbled {a garbled stored period fails} -body {
    lassign [stored garbled {2.31e-08 x 2.30e-08}] cache runs
    failure { jitter::noise_runs [file join $work dir_garbled] $cache $runs {} 1.8 10 1 }
} -match glob -result "error: jitter: unreadable period 'x' in *"

# A stored set of sensitivities is read back without ngspice; one of the wrong size fails
proc stored_sensitivity {name text} {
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
    set deck [jitter::sensitivity_deck $header $netlist ro_steal5 $::ring_nodes $edges 0.5 10]
    set file [open [file join $cache [jitter::key $deck [list $header $netlist]].sensitivity] w]
    puts $file $text
    close $file
    return [list $cache $header $netlist $edges]
}

test sensitivity-cache-hit {a stored charged run is reused} -body {
    lassign [stored_sensitivity hit {3,rise 250000.0 4,fall 62500.0}] cache header netlist edges
    jitter::sensitivity_runs [file join $work sensitivity_dir_hit] $cache $header $netlist ro_steal5 $ring_nodes $edges 0.5 {0.5 0.5 0.5 0.5 0.5} 10 1
} -output "*reused*" -match glob -result {{3,rise 250000.0 4,fall 62500.0}}

test sensitivity-cache-size {a stored charged run without every edge fails} -body {
    lassign [stored_sensitivity size {3,rise 250000.0}] cache header netlist edges
    failure { jitter::sensitivity_runs [file join $work sensitivity_dir_size] $cache $header $netlist ro_steal5 $ring_nodes $edges 0.5 {0.5 0.5 0.5 0.5 0.5} 10 1 }
} -match glob -result "error: jitter: * does not hold one sensitivity for each of the 2 edges"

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
