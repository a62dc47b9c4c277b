# Decision-span study: the charged runs of the jitter bench on the extracted ring as built, with
# every steal window held open to the end of its edge, and with every switch cut off

namespace eval decision {
    variable cases {built open off}
    variable titles {built "window as built" open "window held open" off "no stealing"}
    variable defaults {--netlist "" --header "" --cell "" --schematic "" --dir "" --jobs 2 --cells 4 --cache ""}
}

proc decision::options {argv} {
    variable defaults
    set options [jitter::options $argv]
    foreach {name value} $argv {
        if {![dict exists $defaults $name]} {
            error "decision: $name is an option of the jitter bench, not of the study"
        }
    }
    return $options
}

# The netlist of one case. In open an ideal source inside the cell drives each switch gate,
# copying the opening node a onto vc until the stage's output passes 90 % of vdd, the end of
# the rising edge, so the closing detector no longer ends the window early. In off each switch
# has its gate on vss, and vc, a and the gate logic run as built.
proc decision::netlist {text cell case stages} {
    switch -- $case {
        built { return $text }
        open {}
        off { return [decision::cut $text $cell $stages] }
        default { error "decision: unknown case $case" }
    }
    set found [netlist::nodes [netlist::parse $text] $cell]
    set sources {}
    for {set k 1} {$k <= $stages} {incr k} {
        foreach node [list xstage${k}_vc xstage${k}_a ring$k] {
            if {$node ni $found} {
                error "decision: the netlist of $cell has no node $node; the study needs the flat extracted netlist"
            }
        }
        lappend sources [format {bopen%d xstage%d_vc vss v=v(xstage%d_a,vss)*0.5*(1-tanh((v(ring%d,vss)-0.9*v(vdd,vss))/0.01))} \
            $k $k $k $k]
    }
    return [jitter::before_ends $text $cell [list "* decision study: switch gates held open" {*}$sources]]
}

# Every transistor of the cell whose gate is a piece of a stage's vc gets its gate on vss
proc decision::cut {text cell stages} {
    set output {}
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^[xm]} $first] && [string match -nocase *fet* [lindex $words 5]]
                  && [regexp {^xstage(\d+)_vc(__\S*)?$} [lindex $words 2] -> stage]} {
            dict incr found $stage
            set line [join [lreplace $words 2 2 vss]]
        }
        lappend output $line
    }
    for {set k 1} {$k <= $stages} {incr k} {
        if {![dict exists $found $k]} {
            error "decision: no transistor of $cell has its gate on xstage${k}_vc; the study needs the flat extracted netlist"
        }
    }
    return [join $output \n]
}

# The study covers the steal windows only, so every stage of the schematic needs its switch gate
proc decision::switched {schematic cell} {
    set circuit [netlist::read $schematic]
    foreach subckt [list ${cell}_stage_en ${cell}_stage] {
        if {![dict get [jitter::stage_kind $circuit $subckt] switch]} {
            error "decision: $subckt in $schematic has no stealing switch (no node vc), and the study is of the steal windows only"
        }
    }
}

# Mean of 1/h over the cells between the input's crossing and the output's, over I_net
proc decision::ratio {edge count} {
    set inside [lrange [dict get $edge sensitivity] [expr {$count / 2}] [expr {$count / 2 + $count - 1}]]
    set sum 0.0
    foreach h $inside {
        set sum [expr {$sum + 1.0 / $h}]
    }
    return [expr {$sum / [llength $inside] / abs([dict get $edge current])}]
}

# Period jitter that the model predicts from each edge's own density, and the rising edges'
# share of its variance
proc decision::jitter {edges} {
    set own [lmap edge $edges {dict replace $edge density [dict get $edge own]}]
    set rising {}
    foreach edge $own {
        if {[dict get $edge edge] eq "rise"} { lappend rising $edge }
    }
    set total [model::period_jitter $own]
    return [list $total [expr {[model::period_jitter $rising] ** 2 / $total ** 2}]]
}

proc decision::run {options} {
    variable cases
    variable titles
    set stages $jitter::stages
    set dir [file normalize [dict get $options --dir]]
    set cell [dict get $options --cell]
    set count [dict get $options --cells]
    set text [ngspice::slurp [dict get $options --netlist]]
    decision::switched [dict get $options --schematic] $cell
    file mkdir $dir

    set jitter::reused 0
    set jitter::counted 0
    set results [dict create]
    foreach case $cases {
        set folder [file join $dir $case]
        file mkdir $folder
        set netlist [file join $folder netlist.spice]
        set file [open $netlist w]
        puts $file [decision::netlist $text $cell $case $stages]
        close $file
        puts "decision: [dict get $titles $case], netlist $netlist"
        set switch [expr {$case eq "off" ? 0 : ""}]
        set measured [jitter::measure [dict merge $options [list --netlist $netlist --dir $folder]] $switch]
        dict set results $case [dict get $measured edges]
    }

    # every edge's figures in the three cases, then one ratio a case and direction
    set fractions [jitter::fractions $count]
    puts "decision: cells at [join [lmap f $fractions {format %.3f $f}] /] of theta"
    foreach direction {rise fall} {
        foreach case $cases {
            set ratios {}
            foreach edge [dict get $results $case] {
                if {[dict get $edge edge] ne $direction} { continue }
                set ratio [decision::ratio $edge $count]
                lappend ratios $ratio
                puts [format "decision: %s, stage %d %s: I_net %.3f uA, vc %.3f V in the fixture, theta %.4g s, effective theta %.4g s, 1/h %s uA, mean 1/h inside over I_net %.3f" \
                    [dict get $titles $case] [dict get $edge stage] $direction [expr {1e6 * abs([dict get $edge current])}] \
                    [dict get $edge vc] [dict get $edge raw_theta] [dict get $edge theta] \
                    [join [lmap h [dict get $edge sensitivity] {format %.3f [expr {1e6 / $h}]}] /] $ratio]
            }
            puts [format "${direction}_ratio_$case = %.4f" [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]]
        }
    }
    foreach case $cases {
        lassign [decision::jitter [dict get $results $case]] total share
        puts [format "decision: %s, %.1f %% of the predicted variance on the rising edges" [dict get $titles $case] [expr {100 * $share}]]
        puts [format "predicted_jitter_ps_$case = %.3f" [expr {1e12 * $total}]]
    }
    puts "decision: $jitter::reused of $jitter::counted charged runs read back from the cache, which are no new runs"
    puts "reused_runs = $jitter::reused"
}

proc decision::main {argv} {
    decision::run [decision::options $argv]
}
