# The jitter bench: the model on the netlist under test, then trnoise transients of the ring

package require sha256

namespace eval jitter {
    variable source [file normalize [info script]]
    variable stages 5
    variable defaults {
        --netlist "" --header "" --cell "" --schematic "" --dir ""
        --periods 160 --runs 3 --floor-periods 50 --skip 10 --jobs 2 --cache "" --cells 4 --after 0.5
        --parts 20
    }
    variable reused 0
    variable counted 0
}

proc jitter::options {argv} {
    variable defaults
    set options $defaults
    if {[llength $argv] % 2} {
        error "jitter: options come in pairs: $argv"
    }
    foreach {name value} $argv {
        if {![dict exists $defaults $name]} {
            error "jitter: unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {--netlist --header --cell --schematic --dir} {
        if {[dict get $options $name] eq ""} {
            error "jitter: $name is missing"
        }
    }
    foreach name {--netlist --header --schematic} {
        if {![file exists [dict get $options $name]]} {
            error "jitter: no file [dict get $options $name] for $name"
        }
    }
    foreach name {--periods --runs --floor-periods --skip --jobs --cells --parts} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "jitter: $name wants a positive count, not '$value'"
        }
    }
    if {[dict get $options --cells] % 2} {
        error "jitter: --cells wants an even count, not [dict get $options --cells]"
    }
    set after [dict get $options --after]
    set reach [expr {[string is double -strict $after] ? $after * [dict get $options --cells] : 0}]
    if {$reach <= 0 || abs($reach - round($reach)) > 1e-9} {
        error "jitter: --after wants a positive whole number of cells of 1/[dict get $options --cells] theta, not '$after'"
    }
    return $options
}

# The stage subcircuit of stage k
proc jitter::subckt {cell stage} {
    return [expr {$stage == 1 ? "${cell}_stage_en" : "${cell}_stage"}]
}

# What a schematic stage has besides its ring ports: the bias lines among its ports, and a
# switch gate vc among its nodes
proc jitter::stage_kind {schematic subckt} {
    set ports [netlist::ports $schematic $subckt]
    set bias {}
    foreach name {vbp vbn} {
        if {$name in $ports} { lappend bias $name }
    }
    set switch [expr {"vc" in [netlist::nodes $schematic $subckt]}]
    return [dict create ports $ports bias $bias switch $switch]
}

# A stage's terminal voltages, less those that are no port of the stage
proc jitter::own_ports {kind terminals} {
    dict filter $terminals script {port volts} {expr {$port in [dict get $kind ports]}}
}

# The probes of the ring, and of the bias lines and each stage's switch gate where the
# schematic's stages have them, as the netlist under test names them. A flat (extracted)
# netlist names a stage's inner net xstage1_vc, a hierarchical one xstage1.vc.
proc jitter::nodes {circuit cell schematic} {
    variable stages
    set found [netlist::nodes $circuit $cell]
    set missing {}
    set nodes [dict create]
    for {set k 1} {$k <= $stages} {incr k} {
        if {"ring$k" ni $found} {
            lappend missing ring$k
        }
        dict set nodes ring$k xdut.ring$k
    }
    if {[llength $missing]} {
        error "jitter: the netlist of $cell has no node [join $missing {, }]"
    }

    # bias lines and switch gates of the schematic's stages
    set bias {}
    set switched {}
    for {set k 1} {$k <= $stages} {incr k} {
        set kind [jitter::stage_kind $schematic [jitter::subckt $cell $k]]
        foreach name [dict get $kind bias] {
            if {$name ni $bias} { lappend bias $name }
        }
        if {[dict get $kind switch]} { lappend switched $k }
    }
    foreach name {vbp vbn} {
        if {$name ni $bias} { continue }
        if {$name ni $found} {
            error "jitter: the netlist of $cell has no node $name"
        }
        dict set nodes $name xdut.$name
    }
    set instances [dict create]
    foreach instance [netlist::instances $circuit $cell] {
        dict set instances [string tolower [lindex $instance 0]] [lindex $instance 2]
    }

    # a netlist with bias lines or switch gates that the schematic lacks is another style
    foreach name {vbp vbn} {
        if {$name ni $bias && $name in $found} {
            error "jitter: the netlist of $cell has the bias line $name, which the schematic's stages lack"
        }
    }
    for {set k 1} {$k <= $stages} {incr k} {
        if {$k in $switched} { continue }
        set flat_gate [lsearch -inline -regexp $found "^xstage${k}_vc(__.*)?\$"]
        set inner_gate [expr {[dict exists $instances xstage$k]
            && "vc" in [netlist::nodes $circuit [dict get $instances xstage$k]]}]
        if {$flat_gate ne "" || $inner_gate} {
            error "jitter: the netlist of $cell has a switch gate in stage $k, which the schematic's stage lacks"
        }
    }

    foreach k $switched {
        if {"xstage${k}_vc" in $found} {
            dict set nodes vc$k xdut.xstage${k}_vc
        } elseif {[dict exists $instances xstage$k]
                  && "vc" in [netlist::nodes $circuit [dict get $instances xstage$k]]} {
            dict set nodes vc$k xdut.xstage$k.vc
        } else {
            error "jitter: the netlist of $cell has no switch gate for stage $k (xstage${k}_vc or xstage$k.vc)"
        }
    }
    dict set nodes flat [expr {![dict exists $instances xstage1]}]
    return $nodes
}

proc jitter::supply {header} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} [ngspice::slurp $header] -> vdd]} {
        error "jitter: $header sets no .param vdd"
    }
    return $vdd
}

# Times where a waveform passes level in one direction
proc jitter::crossings {times values level direction} {
    if {[llength $times] != [llength $values]} {
        error "jitter: [llength $times] times against [llength $values] values"
    }
    set sense [expr {$direction eq "rise" ? 1 : -1}]
    set found {}
    foreach crossing [wave::crossings $times $values $level] {
        if {[lindex $crossing 1] == $sense} { lappend found [lindex $crossing 0] }
    }
    return $found
}

# The last whole 10 to 90 % edge of a waveform in one direction, after a time
proc jitter::edge_time {times values vdd direction after} {
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    if {$direction eq "rise"} {
        set starts [jitter::crossings $times $values $low rise]
        set ends [jitter::crossings $times $values $high rise]
    } else {
        set starts [jitter::crossings $times $values $high fall]
        set ends [jitter::crossings $times $values $low fall]
    }
    set best ""
    foreach start $starts {
        if {$start < $after} { continue }
        foreach end $ends {
            if {$end > $start} {
                set best [expr {$end - $start}]
                break
            }
        }
    }
    if {$best eq ""} {
        error "jitter: no whole $direction edge after [format %.3g $after] s"
    }
    return $best
}

# The ring as every bench drives it: enabled at 1 ns, 20 fF on out
proc jitter::ring_lines {header netlist cell} {
    return [list ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\"" \
        "xdut en out vdd 0 $cell" "vdd vdd 0 {vdd}" "ven en 0 pwl(0 0 1n 0 1.1n {vdd})" "cload out 0 20f" ".option klu"]
}

# Noiseless transient at a step cap, run longer until ring1 has risen often enough for the
# settling periods and the periods that follow
proc jitter::noiseless {folder header netlist cell nodes vdd needed step probes stop} {
    while 1 {
        set lines [list "* jitter: noiseless ring"]
        lappend lines {*}[jitter::ring_lines $header $netlist $cell]
        lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save [join $probes]" \
            [format "tran %.6e %.6e 0 %.6e" $step $stop $step] "wrdata tran.txt [join $probes]" ".endc" ".end"
        ngspice::run $folder [join $lines \n]
        set table [wave::table [file join $folder tran.txt]]
        set rises [jitter::crossings [dict get $table time] [dict get $table v([dict get $nodes ring1])] [expr {$vdd / 2}] rise]
        if {[llength $rises] >= $needed} {
            return $table
        }
        if {$stop >= 1.5e-6} {
            error "jitter: ring1 rose [llength $rises] times in [format %.3g $stop] s, fewer than $needed"
        }
        set stop [expr {min(1.5e-6, $stop * max(1.5, 1.2 * $needed / max(1, [llength $rises])))}]
    }
}

proc jitter::probes {nodes} {
    set probes {}
    dict for {name node} $nodes {
        if {$name ne "flat"} { lappend probes "v($node)" }
    }
    return $probes
}

# Every settled edge of one stage in one direction, as {input crossing, output crossing}
# pairs: the output through the next stage's threshold, the input through this stage's
proc jitter::pairs {table nodes stage direction thresholds settled} {
    variable stages
    set times [dict get $table time]
    set previous [expr {$stage == 1 ? $stages : $stage - 1}]
    set next [expr {$stage == $stages ? 1 : $stage + 1}]
    set out [dict get $table v([dict get $nodes ring$stage])]
    set in [dict get $table v([dict get $nodes ring$previous])]
    set opposite [expr {$direction eq "rise" ? "fall" : "rise"}]
    set outputs [jitter::crossings $times $out [lindex $thresholds [expr {$next - 1}]] $direction]
    set inputs [jitter::crossings $times $in [lindex $thresholds [expr {$stage - 1}]] $opposite]
    set pairs {}
    foreach t_out $outputs {
        set t_in ""
        foreach t $inputs {
            if {$t < $t_out} { set t_in $t }
        }
        if {$t_in ne "" && $t_in > $settled} {
            lappend pairs [list $t_in $t_out]
        }
    }
    return $pairs
}

# The first settled edge of one stage: theta and the voltages that the fixture holds
proc jitter::edge {table nodes stage direction thresholds settled} {
    variable stages
    set pairs [jitter::pairs $table $nodes $stage $direction $thresholds $settled]
    if {[llength $pairs] == 0} {
        error "jitter: stage $stage has no settled $direction edge at its threshold"
    }
    lassign [lindex $pairs 0] t_in t_out
    set times [dict get $table time]
    set previous [expr {$stage == 1 ? $stages : $stage - 1}]
    set values [dict create]
    foreach {port name} [list in ring$previous vbp vbp vbn vbn vc vc$stage] {
        if {![dict exists $nodes $name]} { continue }
        dict set values $port [wave::at $times [dict get $table v([dict get $nodes $name])] $t_out]
    }
    return [dict create time $t_out theta [expr {$t_out - $t_in}] terminals $values pairs $pairs]
}

# Crossing sensitivity h (s/C): a small charge put on a stage's output moves the ring's phase
# by h times the charge. The charges land at fractions of the way from the edge's input
# crossing to its output crossing, from half a theta before to half a theta after, because the
# node still carries noise into the phase outside that span. Each charge is sized for a step of
# 3 % of theta.
#
# A deck carries the charges of several fractions, about one every 1.3 periods. The ring's
# phase is read at every crossing of a ring node against a noiseless run at the same step cap.
# A charge's step is the phase at the last crossing before the next charge less the phase at
# the last crossing before its own, so the ring has settled for at least a period at each
# reading.
namespace eval jitter {
    variable spacing 1.25
    variable settle 1.0
}

# Fractions split into two decks of neighbouring cells. The split does not follow --jobs,
# because where a charge lands depends on the charges before it in its deck, so another
# split would give the same netlist other figures.
proc jitter::decks {fractions} {
    if {![llength $fractions]} {
        error "jitter: no cells to split into decks"
    }
    set size [expr {int(ceil([llength $fractions] / 2.0))}]
    set decks [list [lrange $fractions 0 $size-1]]
    if {[llength $fractions] > $size} {
        lappend decks [lrange $fractions $size end]
    }
    return $decks
}

# The charges of one deck in time order, as dicts of stage, edge, fraction, time (the peak),
# charge (C) and width. Within a fraction the edge whose place comes next after the spacing
# takes the next charge. The first lands at least a spacing after the settled time.
proc jitter::plan {edges fractions period settled} {
    variable spacing
    if {![llength $edges] || ![llength $fractions]} {
        error "jitter: no edges or no cells to place charges on"
    }
    set plan {}
    set earliest [expr {$settled + $spacing * $period}]
    set drift 0.0
    set owed [dict create rise 0.0 fall 0.0]
    foreach fraction $fractions {
        set left $edges
        while {[llength $left]} {
            set best ""
            set index 0
            foreach edge $left {
                lassign [lindex [dict get $edge pairs] 0] t_in t_out
                set base [expr {$t_in + $fraction * ($t_out - $t_in) + $drift}]
                set time [expr {$base + ceil(($earliest - $base) / $period) * $period}]
                if {$best eq "" || $time < [lindex $best 0]} {
                    set best [list $time $index]
                }
                incr index
            }
            lassign $best time index
            set edge [lindex $left $index]
            set left [lreplace $left $index $index]
            lassign [lindex [dict get $edge pairs] 0] t_in t_out
            set step [expr {0.03 * ($t_out - $t_in)}]
            # A positive charge brings a rising edge forward and holds a falling one back. The
            # signs balance the drift of each direction on its own, because a rising and a
            # falling edge move the ring by different shares of the aimed step, and a balance
            # of the two together would let the ring wander from where the charges are aimed.
            set direction [dict get $edge edge]
            set sense [expr {$direction eq "rise" ? -1 : 1}]
            set own [dict get $owed $direction]
            set sign [expr {abs($own + $sense * $step) <= abs($own - $sense * $step) ? 1 : -1}]
            dict set owed $direction [expr {$own + $sign * $sense * $step}]
            lappend plan [dict create stage [dict get $edge stage] edge [dict get $edge edge] fraction $fraction \
                time $time charge [expr {$sign * $step * abs([dict get $edge current])}] \
                width [expr {min(10e-12, ($t_out - $t_in) / 32)}]]
            set drift [expr {$drift + $sign * $sense * $step}]
            set earliest [expr {$time + $spacing * $period}]
        }
    }
    return $plan
}

proc jitter::charged_deck {header netlist cell nodes plan period step} {
    variable spacing
    set pulses [dict create]
    foreach charge $plan {
        dict lappend pulses [dict get $charge stage] $charge
    }
    set stop [expr {[dict get [lindex $plan end] time] + ($spacing + 0.25) * $period}]
    set lines [list [format "* jitter: %d charges at %s of their edges' theta, for the crossing sensitivity" \
        [llength $plan] [join [lsort -real -unique [lmap charge $plan {format %.3f [dict get $charge fraction]}]] /]]]
    lappend lines {*}[jitter::ring_lines $header $netlist $cell]
    # triangles two widths wide at the base, so the peak current is the charge over one width
    foreach stage [lsort -integer [dict keys $pulses]] {
        set points {0 0}
        foreach charge [dict get $pulses $stage] {
            set time [dict get $charge time]
            set width [dict get $charge width]
            lappend points [format %.6e [expr {$time - $width}]] 0 [format %.6e $time] \
                [format %.6e [expr {[dict get $charge charge] / $width}]] [format %.6e [expr {$time + $width}]] 0
        }
        lappend lines "icharge$stage 0 [dict get $nodes ring$stage] pwl([join $points])"
    }
    set probes [jitter::ring_probes $nodes]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save [join $probes]" \
        [format "tran %.6e %.6e 0 %.6e" $step $stop $step] "wrdata tran.txt [join $probes]" ".endc" ".end"
    return [join $lines \n]
}

proc jitter::ring_probes {nodes} {
    variable stages
    set probes {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend probes "v([dict get $nodes ring$k])"
    }
    return $probes
}

# Every crossing of a ring node through the next stage's threshold, in time order, as
# {time phase}: how late it comes against the same crossing of the reference run, whole
# periods on
proc jitter::phases {table nodes thresholds reference period} {
    variable stages
    set times [dict get $table time]
    set found {}
    for {set k 1} {$k <= $stages} {incr k} {
        set next [expr {$k == $stages ? 1 : $k + 1}]
        set values [dict get $table v([dict get $nodes ring$k])]
        foreach direction {rise fall} {
            set origin [dict get $reference $k,$direction]
            foreach time [jitter::crossings $times $values [lindex $thresholds $next-1] $direction] {
                set late [expr {$time - $origin}]
                lappend found [list $time [expr {$late - round($late / $period) * $period}]]
            }
        }
    }
    return [lsort -real -index 0 $found]
}

# The last crossing of each ring node in the reference run
proc jitter::reference {table nodes thresholds} {
    variable stages
    set times [dict get $table time]
    set reference [dict create]
    for {set k 1} {$k <= $stages} {incr k} {
        set next [expr {$k == $stages ? 1 : $k + 1}]
        foreach direction {rise fall} {
            set found [jitter::crossings $times [dict get $table v([dict get $nodes ring$k])] [lindex $thresholds $next-1] $direction]
            if {![llength $found]} {
                error "jitter: ring$k of the reference run never crosses [lindex $thresholds $next-1] V ($direction)"
            }
            dict set reference $k,$direction [lindex $found end]
        }
    }
    return $reference
}

# The phase at the last crossing before a time, read no earlier than a given time
proc jitter::phase_before {phases time earliest what} {
    set found ""
    foreach phase $phases {
        if {[lindex $phase 0] >= $time} { break }
        set found $phase
    }
    if {$found eq "" || [lindex $found 0] < $earliest} {
        error [format "jitter: the charged run has no ring crossing between %.4g s and %.4g s to read %s" $earliest $time $what]
    }
    return [lindex $found 1]
}

# h of every charge of a deck: {fraction,stage,edge h ...}
proc jitter::sensitivities {phases plan period} {
    variable spacing
    variable settle
    set found [dict create]
    set first [lindex $plan 0]
    set before [jitter::phase_before $phases [expr {[dict get $first time] - [dict get $first width]}] 0 "the phase before the first charge"]
    set count [llength $plan]
    for {set i 0} {$i < $count} {incr i} {
        set charge [lindex $plan $i]
        set stage [dict get $charge stage]
        set direction [dict get $charge edge]
        set fraction [dict get $charge fraction]
        if {$i + 1 < $count} {
            set next [lindex $plan [expr {$i + 1}]]
            set until [expr {[dict get $next time] - [dict get $next width]}]
        } else {
            set until [expr {[dict get $charge time] + $spacing * $period}]
        }
        set what [format "the step of the charge at %.3f of stage %d's %s edge" $fraction $stage $direction]
        set after [jitter::phase_before $phases $until [expr {[dict get $charge time] + $settle * $period}] $what]
        set step [expr {$after - $before}]
        set h [expr {($direction eq "rise" ? -$step : $step) / [dict get $charge charge]}]
        # outside the span from input to output crossing h may change sign, so only h^2 counts
        if {$fraction > 0 && $fraction < 1 && $h <= 0} {
            error [format "jitter: a charge at %.3f of stage %d's %s edge moved the ring %.3g s the wrong way" $fraction $stage $direction $step]
        }
        dict set found [format %.3f $fraction],$stage,$direction $h
        set before $after
    }
    return $found
}

# The charged runs, each read back from the cache where its exact deck has run before. The
# charges are placed on a noiseless run at the charged runs' own step cap, whose last crossings
# are also the reference of the phase. Returns one dict of h by stage,edge a fraction.
proc jitter::sensitivity_runs {dir cache header netlist cell nodes edges fractions thresholds period vdd step jobs} {
    variable reused
    variable counted

    # the reference run, and every edge's first settled crossings on it
    set table [jitter::noiseless [file join $dir reference] $header $netlist $cell $nodes $vdd 5 $step \
        [jitter::ring_probes $nodes] [expr {1e-9 + 5.5 * $period}]]
    set times [dict get $table time]
    set rises [jitter::crossings $times [dict get $table v([dict get $nodes ring1])] [expr {$vdd / 2}] rise]
    set settled [lindex $rises 2]
    set period [expr {([lindex $rises end] - $settled) / ([llength $rises] - 3)}]
    set placed [lmap edge $edges {
        dict replace $edge pairs [jitter::pairs $table $nodes [dict get $edge stage] [dict get $edge edge] $thresholds $settled]
    }]
    foreach edge $placed {
        if {![llength [dict get $edge pairs]]} {
            error "jitter: stage [dict get $edge stage] has no settled [dict get $edge edge] edge in the reference run"
        }
    }
    set reference [jitter::reference $table $nodes $thresholds]

    set found [dict create]
    set work {}
    set pending {}
    set index 0
    foreach group [jitter::decks $fractions] {
        incr index
        set name charged_$index
        set plan [jitter::plan $placed $group $period $settled]
        set deck [jitter::charged_deck $header $netlist $cell $nodes $plan $period $step]
        set stored [file join $cache [jitter::key $deck [list $header $netlist]].sensitivity]
        incr counted
        if {$cache ne "" && [file exists $stored]} {
            set values [string trim [ngspice::slurp $stored]]
            if {[catch {dict size $values} size] || $size != [llength $plan]} {
                error "jitter: $stored does not hold one sensitivity for each of the [llength $plan] charges"
            }
            dict for {key h} $values {
                if {![string is double -strict $h]} {
                    error "jitter: $stored holds '$h' for $key, which is no sensitivity"
                }
            }
            puts "jitter: $name reused from $stored, the result of the same deck"
            incr reused
            set found [dict merge $found $values]
        } else {
            lappend work [file join $dir $name] $deck
            lappend pending [list $name $plan $stored]
        }
    }
    if {[llength $work]} {
        ngspice::run_all $work $jobs
    }
    foreach item $pending {
        lassign $item name plan stored
        set charged [wave::table [file join $dir $name tran.txt]]
        set values [jitter::sensitivities [jitter::phases $charged $nodes $thresholds $reference $period] $plan $period]
        set found [dict merge $found $values]
        if {$cache ne ""} {
            jitter::store $stored $values
        }
    }
    return [lmap fraction $fractions {
        set values [dict create]
        foreach edge $edges {
            set key [format %.3f $fraction],[dict get $edge stage],[dict get $edge edge]
            if {![dict exists $found $key]} {
                error "jitter: no sensitivity for $key"
            }
            dict set values [dict get $edge stage],[dict get $edge edge] [dict get $found $key]
        }
        set values
    }]
}

# A cached result, written whole or not at all, so that a run cut short leaves no half file
proc jitter::store {path text} {
    file mkdir [file dirname $path]
    set file [open $path.part w]
    puts $file $text
    close $file
    file rename -force $path.part $path
}

# Effective theta: the squared sensitivity summed over cells of width theta/count, in units of
# the sensitivity 1/I_net that the model assumes for the whole of theta
proc jitter::effective_theta {theta current sensitivities count} {
    set sum 0.0
    foreach h $sensitivities {
        set sum [expr {$sum + $h * $h}]
    }
    return [expr {$theta * $current * $current * $sum / $count}]
}

# Cell middles from half a theta before the input's crossing to a given number of thetas past
# the output's, count cells to one theta
proc jitter::fractions {count {after 0.5}} {
    set fractions {}
    set last [expr {$count + round($after * $count)}]
    for {set j [expr {-$count / 2}]} {$j < $last} {incr j} {
        lappend fractions [expr {($j + 0.5) / $count}]
    }
    return $fractions
}

# The cells of a node's rising and falling edge must not meet within a period, or the noise
# that the node collects there would count on both edges
proc jitter::apart {edges fractions count period} {
    set spans [dict create]
    foreach edge $edges {
        lassign [lindex [dict get $edge pairs] 0] t_in t_out
        set theta [expr {$t_out - $t_in}]
        dict set spans [dict get $edge stage] [dict get $edge edge] [list \
            [expr {$t_in + ([lindex $fractions 0] - 0.5 / $count) * $theta}] \
            [expr {$t_in + ([lindex $fractions end] + 0.5 / $count) * $theta}]]
    }
    dict for {stage both} $spans {
        lassign [dict get $both rise] rise_from rise_to
        lassign [dict get $both fall] fall_from fall_to
        set shift [expr {ceil(($rise_from - $fall_from) / $period) * $period}]
        set fall_from [expr {$fall_from + $shift}]
        set fall_to [expr {$fall_to + $shift}]
        if {$fall_from < $rise_to || $fall_to > $rise_from + $period} {
            error "jitter: the cells of stage $stage's rising and falling edges overlap within a period, so the noise of ring$stage would count twice; take a smaller --after"
        }
    }
}

# The stage's extracted capacitance on each of its nets, under the fixture's node names
proc jitter::stage_caps {net_caps stage inner} {
    set caps [dict create]
    if {[dict exists $net_caps ring$stage]} {
        dict set caps out [dict get $net_caps ring$stage]
    }
    foreach node $inner {
        if {[dict exists $net_caps xstage${stage}_$node]} {
            dict set caps $node [dict get $net_caps xstage${stage}_$node]
        }
    }
    return $caps
}

# A copy of the netlist with one trnoise current source on each ring node, inside the cell
proc jitter::noisy_netlist {text cell amplitudes step} {
    set sources [list "* trnoise sources of enaros jitter, one on each stage output"]
    set k 0
    foreach amplitude $amplitudes {
        incr k
        lappend sources [format "inoise%d vss ring%d dc 0 trnoise(%.6e %.6e 0 0)" $k $k $amplitude $step]
    }
    return [jitter::before_ends $text $cell $sources]
}

# A copy of the netlist with lines added just before the .ends of the cell
proc jitter::before_ends {text cell added} {
    set inside 0
    set output {}
    set placed 0
    foreach line [split $text \n] {
        set words [string trim $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string equal -nocase [lindex $words 1] $cell]
        }
        if {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            lappend output {*}$added
            set inside 0
            set placed 1
        }
        lappend output $line
    }
    if {!$placed} {
        error "jitter: no .ends of $cell to place the sources before"
    }
    return [join $output \n]
}

# The transient deck of one noise run; the title names the run so that each has its own hash
proc jitter::noise_deck {title header netlist cell step stop} {
    set lines [list "* jitter: $title"]
    lappend lines {*}[jitter::ring_lines $header $netlist $cell]
    # The default truncation error tolerance (trtol 7) lets the buffer's fast output edge land
    # up to a couple of picoseconds off from one period to the next, with the breakpoints of the
    # sources. At 2 it costs no measurable time and keeps the floor under a twentieth of the draw
    # on the schematic; 1 halves the floor again but costs 2.5 % on the extracted block.
    lappend lines ".option trtol=2"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save v(out)" \
        "tran $step $stop 0 $step" "wrdata out.txt v(out)" ".endc" ".end"
    return [join $lines \n]
}

# The key of a run whose result is cached: the deck with each of our included files replaced
# by the hash of its contents, every file that those reach through .include and .lib, the
# ngspice binary with its start-up script and code models, and the files of ours that write
# the start-up file and measure what the cache keeps
proc jitter::key {deck files} {
    variable source
    set reached {}
    foreach path $files {
        set reached [jitter::reached $path $reached]
    }
    set simulator [file normalize [auto_execok ngspice]]
    set installed [file dirname [file dirname $simulator]]
    set tools [list $simulator [file join [file dirname $source] ngspice.tcl] [file join [file dirname $source] wave.tcl] $source]
    lappend tools {*}[glob -nocomplain [file join $installed share ngspice scripts spinit] [file join $installed lib ngspice *.cm]]
    set hashes [dict create]
    foreach line [split [exec sha256sum {*}$reached {*}$tools] \n] {
        dict set hashes [lindex $line 1] [lindex $line 0]
    }
    set text $deck
    set ours [lmap path $files {file normalize $path}]
    foreach path $ours {
        set text [string map [list "\"$path\"" [dict get $hashes $path]] $text]
    }
    foreach path [concat $reached $tools] {
        if {$path ni $ours} {
            append text "\n[dict get $hashes $path]"
        }
    }
    return [sha2::sha256 -hex $text]
}

# Every file that a deck file reaches through .include and .lib FILE SECTION, itself first
proc jitter::reached {path {seen {}}} {
    set path [file normalize $path]
    if {$path in $seen} { return $seen }
    lappend seen $path
    foreach line [split [ngspice::slurp $path] \n] {
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+(.*)$} $line -> kind rest]} { continue }
        set words [regexp -all -inline {"[^"]*"|\S+} $rest]
        if {[string equal -nocase $kind lib] && [llength $words] < 2} { continue }
        set name [string trim [lindex $words 0] {"'}]
        set target [file join [file dirname $path] [string map [list \$PDK_ROOT $::env(PDK_ROOT)] $name]]
        if {![file exists $target]} {
            error "jitter: $path includes $name, which is missing"
        }
        set seen [jitter::reached $target $seen]
    }
    return $seen
}

# Rising crossings of out at vdd/2; the first skip periods are dropped
proc jitter::periods {times values vdd skip count} {
    set rises [jitter::crossings $times $values [expr {$vdd / 2.0}] rise]
    set periods {}
    for {set k 1} {$k < [llength $rises]} {incr k} {
        lappend periods [expr {[lindex $rises $k] - [lindex $rises [expr {$k - 1}]]}]
    }
    if {[llength $periods] < $skip + $count} {
        error "jitter: out rose [llength $rises] times, [llength $periods] periods, fewer than $skip to skip and $count to measure"
    }
    return [lrange $periods $skip [expr {$skip + $count - 1}]]
}

# Time average of a waveform from one time to a later one, by the trapezoid rule
proc jitter::mean {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "jitter: [llength $times] times against [llength $values] values"
    }
    if {!($to > $from)} {
        error "jitter: no time span to average over, from [format %.4g $from] s to [format %.4g $to] s"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "jitter: the span from [format %.4g $from] s to [format %.4g $to] s lies outside the table"
    }
    set ends {}
    foreach time [list $from $to] {
        lappend ends [expr {$time == [lindex $times end] ? [lindex $values end] : [wave::at $times $values $time]}]
    }
    set points [list [list $from [lindex $ends 0]]]
    for {set i [expr {[lsearch -bisect -real $times $from] + 1}]} {$i < [llength $times] && [lindex $times $i] < $to} {incr i} {
        lappend points [list [lindex $times $i] [lindex $values $i]]
    }
    lappend points [list $to [lindex $ends 1]]
    set area 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set area [expr {$area + ([lindex $b 0] - [lindex $a 0]) * ([lindex $a 1] + [lindex $b 1]) / 2.0}]
    }
    return [expr {$area / ($to - $from)}]
}

# Sample standard deviation
proc jitter::spread {values} {
    set n [llength $values]
    if {$n < 2} {
        error "jitter: [llength $values] periods give no spread"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [expr {sqrt($squares / ($n - 1))}]
}

# The noise runs, each read back from the cache where its exact deck has run before.
# runs is a list of {name deck count}; returns the periods of each.
proc jitter::noise_runs {dir cache runs files vdd skip jobs} {
    variable reused
    variable counted
    set results [dict create]
    set pending {}
    foreach run $runs {
        lassign $run name deck count
        set key [jitter::key $deck $files]
        set stored [file join $cache $key.periods]
        incr counted
        if {$cache ne "" && [file exists $stored]} {
            set periods [jitter::read_periods $stored]
            if {[llength $periods] != $count} {
                error "jitter: $stored holds [llength $periods] periods, not $count"
            }
            puts "jitter: $name reused from $stored, the result of the same deck"
            incr reused
            dict set results $name $periods
        } else {
            lappend pending [list $name $deck $count $stored]
        }
    }
    if {[llength $pending]} {
        set work {}
        foreach run $pending {
            lappend work [file join $dir [lindex $run 0]] [lindex $run 1]
        }
        ngspice::run_all $work $jobs
        foreach run $pending {
            lassign $run name deck count stored
            set table [wave::table [file join $dir $name out.txt]]
            set periods [jitter::periods [dict get $table time] [dict get $table v(out)] $vdd $skip $count]
            dict set results $name $periods
            if {$cache ne ""} {
                jitter::store $stored "# periods (s) of $name after $skip skipped, from the deck in [file join $dir $name run.sp]\n[join $periods \n]"
            }
        }
    }
    return $results
}

proc jitter::read_periods {path} {
    set periods {}
    foreach line [split [ngspice::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is double -strict $line] || $line <= 0} {
            error "jitter: unreadable period '$line' in $path"
        }
        lappend periods $line
    }
    return $periods
}

# Steps 1 to 4 of the model on one netlist: the noiseless ring, the thresholds, a fixture for
# every edge and the charged runs. Where the stages have a switch, the fixtures hold its gate
# where the noiseless run has it, or at switch volts where that is given.
proc jitter::measure {options {switch ""}} {
    variable stages
    set netlist [dict get $options --netlist]
    set header [dict get $options --header]
    set cell [dict get $options --cell]
    set schematic [dict get $options --schematic]
    set dir [file normalize [dict get $options --dir]]
    set cache [dict get $options --cache]
    file mkdir $dir

    # nodes, supply, noiseless ring
    set text [ngspice::slurp $netlist]
    set circuit [netlist::parse $text $netlist]
    set schematic_circuit [netlist::read $schematic]
    set nodes [jitter::nodes $circuit $cell $schematic_circuit]
    set kinds {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend kinds [jitter::stage_kind $schematic_circuit [jitter::subckt $cell $k]]
    }
    if {$switch ne "" && ![dict exists $nodes vc1]} {
        error "jitter: a switch gate voltage was given, but the stages of $cell have no switch"
    }
    set names {}
    for {set k 1} {$k <= $stages} {incr k} { lappend names ring$k }
    puts "jitter: ring nodes [join $names {, }] found in [expr {[dict get $nodes flat] ? {the flat netlist} : {the hierarchical netlist}}]"
    set vdd [jitter::supply $header]
    set count [dict get $options --cells]
    set fractions [jitter::fractions $count [dict get $options --after]]
    set table [jitter::noiseless [file join $dir noiseless] $header $netlist $cell $nodes $vdd 5 20e-12 \
        [jitter::probes $nodes] 160e-9]
    set times [dict get $table time]
    set rises [jitter::crossings $times [dict get $table v([dict get $nodes ring1])] [expr {$vdd / 2}] rise]
    set settled [lindex $rises 2]
    set period [expr {([lindex $rises end] - [lindex $rises 2]) / ([llength $rises] - 3)}]
    # the bias lines swing over a period, so the thresholds take their mean over the settled periods
    set bias [dict create vdd $vdd]
    foreach name {vbp vbn} {
        if {![dict exists $nodes $name]} { continue }
        dict set bias $name [jitter::mean $times [dict get $table v([dict get $nodes $name])] $settled [lindex $rises end]]
    }

    # thresholds of the plain and the enable stage, each switch held off
    set plain_kind [lindex $kinds 1]
    set enable_kind [lindex $kinds 0]
    set plain_off [expr {[dict get $plain_kind switch] ? {vc 0} : {}}]
    set enable_off [expr {[dict get $enable_kind switch] ? {vc 0} : {}}]
    set plain [fixture::threshold [file join $dir threshold_stage] $header $schematic ${cell}_stage \
        [jitter::own_ports $plain_kind $bias] $plain_off]
    set enable [fixture::threshold [file join $dir threshold_stage_en] $header $schematic ${cell}_stage_en \
        [jitter::own_ports $enable_kind [dict merge $bias [list en $vdd]]] $enable_off]
    set thresholds [list $enable]
    for {set k 2} {$k <= $stages} {incr k} { lappend thresholds $plain }
    puts [format "jitter: thresholds %.4f V (enable stage) and %.4f V, period %.3f ns" $enable $plain [expr {$period * 1e9}]]

    # extracted capacitance of each stage's nets, read before any fixture runs
    set stage_caps {}
    for {set k 1} {$k <= $stages} {incr k} {
        set subckt [jitter::subckt $cell $k]
        set ports [netlist::ports $schematic_circuit $subckt]
        set inner {}
        foreach node [netlist::nodes $schematic_circuit $subckt] {
            if {$node ni $ports} { lappend inner $node }
        }
        set net_caps {}
        if {[dict get $nodes flat]} {
            set nets [list ring$k {*}[lmap node $inner {string cat xstage${k}_ $node}]]
            set net_caps [netlist::capacitance $circuit $cell $nets]
        }
        lappend stage_caps [jitter::stage_caps $net_caps $k $inner]
    }

    # fixtures
    set edges {}
    set edge_times {}
    for {set k 1} {$k <= $stages} {incr k} {
        set subckt [jitter::subckt $cell $k]
        set kind [lindex $kinds $k-1]
        set caps [lindex $stage_caps $k-1]
        set next [expr {$k == $stages ? 1 : $k + 1}]
        foreach direction {rise fall} {
            set edge [jitter::edge $table $nodes $k $direction $thresholds $settled]
            set held [dict get $edge terminals]
            set terminals [dict merge $bias $held]
            if {$k == 1} { dict set terminals en $vdd }
            set terminals [jitter::own_ports $kind $terminals]
            set forced {}
            if {[dict exists $held vc]} {
                set forced [list vc [expr {$switch eq "" ? [dict get $held vc] : $switch}]]
            }
            set fixture [fixture::measure [file join $dir fixture_${k}_$direction] $header $schematic $subckt \
                $terminals [lindex $thresholds [expr {$next - 1}]] $forced $caps]
            set current [dict get $fixture current]
            if {($direction eq "rise") != ($current > 0)} {
                error "jitter: stage $k $direction drives [format %.3g $current] A into its output, the wrong sense for the edge"
            }
            set record [dict create stage $k edge $direction current $current theta [dict get $edge theta] \
                own [dict get $fixture density] from [dict get $fixture from] to [dict get $fixture to] \
                pairs [dict get $edge pairs]]
            if {[dict exists $forced vc]} {
                dict set record vc [dict get $forced vc]
            }
            lappend edges $record
            lappend edge_times [jitter::edge_time $times [dict get $table v([dict get $nodes ring$k])] $vdd $direction $settled]
        }
    }

    # crossing sensitivity, and theta weighted by it
    jitter::apart $edges $fractions $count $period
    set step [noise::step $edge_times 50]
    puts [format "jitter: charged runs at a step cap of %.0f ps" [expr {$step * 1e12}]]
    set found [jitter::sensitivity_runs $dir $cache $header $netlist $cell $nodes $edges $fractions \
        $thresholds $period $vdd $step [dict get $options --jobs]]
    set weighted {}
    foreach edge $edges {
        set values [lmap table $found {dict get $table [dict get $edge stage],[dict get $edge edge]}]
        dict set edge raw_theta [dict get $edge theta]
        dict set edge theta [jitter::effective_theta [dict get $edge theta] [dict get $edge current] $values $count]
        dict set edge sensitivity $values
        lappend weighted $edge
    }
    return [dict create text $text nodes $nodes vdd $vdd period $period edges $weighted edge_times $edge_times]
}

proc jitter::run {options} {
    variable stages
    variable reused
    variable counted
    set reused 0
    set counted 0
    set netlist [dict get $options --netlist]
    set header [dict get $options --header]
    set cell [dict get $options --cell]
    set dir [file normalize [dict get $options --dir]]
    set cache [dict get $options --cache]
    set skip [dict get $options --skip]
    set measured [jitter::measure $options]
    foreach name {text nodes vdd period edges edge_times} {
        set $name [dict get $measured $name]
    }

    # One density a stage for the model and the source alike: the mean of its two edges,
    # each weighted by the variance that a unit density gives it, so the sum over the
    # ring is what each edge's own density would give
    set amplitudes {}
    set step [noise::step $edge_times [dict get $options --parts]]
    set modelled {}
    for {set k 1} {$k <= $stages} {incr k} {
        set pair [lrange $edges [expr {2 * $k - 2}] [expr {2 * $k - 1}]]
        set density [noise::weighted_mean [lmap edge $pair {dict get $edge own}] \
            [lmap edge $pair {expr {[dict get $edge theta] / (2.0 * [dict get $edge current] ** 2)}}]]
        lappend amplitudes [noise::amplitude $density $step]
        foreach edge $pair {
            dict set edge density $density
            lappend modelled $edge
        }
    }
    foreach edge $modelled {
        set sigma [model::sigma_c2 [dict get $edge density] [dict get $edge current]]
        set variance [model::edge_variance $sigma [dict get $edge theta]]
        puts [format "jitter: stage %d %s: I_net %.4g A, S_i %.4g A2/Hz (own %.4g, flat %.3g to %.3g Hz), theta %.4g s, 1/h %s uA, effective theta %.4g s, sigma_c2 %.4g s, edge %.4g ps" \
            [dict get $edge stage] [dict get $edge edge] [dict get $edge current] [dict get $edge density] \
            [dict get $edge own] [dict get $edge from] [dict get $edge to] [dict get $edge raw_theta] \
            [join [lmap h [dict get $edge sensitivity] {format %.3f [expr {1e6 / $h}]}] /] \
            [dict get $edge theta] $sigma [expr {sqrt($variance) * 1e12}]]
    }
    set predicted [model::period_jitter $modelled]
    puts [format "jitter: noise step %.0f ps, amplitudes %s nA" [expr {$step * 1e12}] [join [lmap a $amplitudes {format %.2f [expr {$a * 1e9}]}] {, }]]

    # noisy and floor netlists; the floor keeps every source at the same step with no amplitude
    set noisy [file join $dir noisy.spice]
    set quiet [file join $dir floor.spice]
    foreach {path scale} [list $noisy 1 $quiet 0] {
        set file [open $path w]
        puts $file [jitter::noisy_netlist $text $cell [lmap a $amplitudes {expr {$a * $scale}}] $step]
        close $file
    }
    set runs [dict get $options --runs]
    set each [expr {int(ceil([dict get $options --periods] / double($runs)))}]
    set work {}
    for {set r 1} {$r <= $runs} {incr r} {
        set stop [expr {1e-9 + ($skip + $each + 1) * $period * 1.02}]
        lappend work [list noise$r [jitter::noise_deck "trnoise run $r of $runs" $header $noisy $cell $step $stop] $each]
    }
    set floor_count [dict get $options --floor-periods]
    set stop [expr {1e-9 + ($skip + $floor_count + 1) * $period * 1.02}]
    lappend work [list floor [jitter::noise_deck "floor run, sources at no amplitude" $header $quiet $cell $step $stop] $floor_count]
    set results [jitter::noise_runs $dir $cache $work [list $header $noisy $quiet] $vdd $skip [dict get $options --jobs]]

    # figures
    set pooled {}
    for {set r 1} {$r <= $runs} {incr r} { lappend pooled {*}[dict get $results noise$r] }
    set simulated [jitter::spread $pooled]
    set floor [jitter::spread [dict get $results floor]]
    set error_pct [jitter::model_error $predicted $simulated]
    puts "jitter: trnoise does not repeat from run to run, so period_jitter_ps is one draw"
    puts [format "noise_step_ps = %.0f" [expr {$step * 1e12}]]
    puts [format "periods = %d" [llength $pooled]]
    puts [format "period_ns = %.4f" [expr {[tcl::mathop::+ {*}$pooled] / [llength $pooled] * 1e9}]]
    puts [format "period_jitter_ps = %.4f" [expr {$simulated * 1e12}]]
    puts [format "predicted_jitter_ps = %.4f" [expr {$predicted * 1e12}]]
    puts [format "model_error_pct = %.3f" $error_pct]
    puts [format "noiseless_jitter_ps = %.4f" [expr {$floor * 1e12}]]
    puts "jitter: $reused of $counted charged and noise runs read back from the cache, which are no new draws"
    puts "reused_runs = $reused"
    jitter::judge_floor $floor $simulated
}

# Model error in percent: the absolute difference over the simulated figure
proc jitter::model_error {predicted simulated} {
    if {$simulated <= 0} {
        error "jitter: no simulated spread to compare the model with"
    }
    return [expr {abs($predicted - $simulated) / $simulated * 100}]
}

# Numerical jitter would pass for noise unless the noiseless floor stays under a tenth
proc jitter::judge_floor {floor simulated} {
    if {$floor >= 0.1 * $simulated} {
        error [format "jitter: the noiseless spread, %.3f ps, is not below a tenth of the noisy %.3f ps, so numerical jitter could pass for noise" \
            [expr {$floor * 1e12}] [expr {$simulated * 1e12}]]
    }
}

proc jitter::main {argv} {
    jitter::run [jitter::options $argv]
}
