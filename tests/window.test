package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root enaros window.tcl]
source [file join $root kits sky130.tcl]
source [file join $root tests cases window generate.tcl]
set cases [file join $root tests cases window]
set work [file join $root build tests window]
set typical {name tt process tt vdd 1.8 temp 27}

# Figures of a synthetic case, or the error that it raised
proc measure {name args} {
    set folder [generate::case [file join $::work $name] {*}$args]
    if {[catch {window::figures $folder} result]} {
        return "error: $result"
    }
    return $result
}

proc figure {figure name args} {
    set result [measure $name {*}$args]
    if {[string match "error: *" $result]} {
        return $result
    }
    format %.6f [dict get $result $figure]
}

# A case whose files are changed by a script on $folder after they are written
proc broken {name change} {
    set folder [generate::case [file join $::work $name]]
    apply [list folder $change] $folder
    if {[catch {window::figures $folder} result]} {
        return "error: $result"
    }
    return $result
}

proc replace_line {path number text} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set file [open $path w]
    puts -nonewline $file [join [lreplace $lines $number-1 $number-1 $text] \n]
    close $file
}

# the bench on a netlist through ngspice, then the post as signoff runs it
proc bench {name netlist models} {
    set folder [file join $::work $name]
    file delete -force $folder
    set deck [ngspice::bench [file join $::root benches window.spice] $models $::typical $netlist]
    set status [catch {ngspice::run $folder $deck} message]
    set post [catch {exec tclsh [file join $::root enaros window.tcl] $folder 2>@1} output]
    return [list $status $post $output [ngspice::figures $output] $folder]
}

# Known answers

test exact {every figure of the plain case comes out exactly} {
    set figures [measure exact]
    lmap name {open_margin_mv close_margin_mv recrossings threshold1_mv threshold2_mv threshold3_mv
        threshold4_mv threshold5_mv} {format %.6f [dict get $figures $name]}
} {40.000000 60.000000 0.000000 801.200000 821.200000 841.200000 861.200000 881.200000}

test signoff-names {vc columns named as in signoff's extracted decks give the same figures} {
    set figures [measure signoff_names signoff 1 open {{2 4} 12}]
    list [format %.3f [dict get $figures open_margin_mv]] [format %.3f [dict get $figures threshold3_mv]]
} {12.000 841.200}

test settling {edges up to ring1's third rise are not judged} {
    list [figure open_margin_mv settling_open open {{1 2} -50 {3 0} -50}] \
        [figure recrossings settling_dips dips {{1 1} 2}]
} {40.000000 0.000000}

# Limits

test open-just-past {a window opening 1 mV after the crossing gives -1 mV} {
    figure open_margin_mv open_past open {{3 4} -1}
} -1.000000

test open-just-inside {a window opening 1 mV before the crossing gives 1 mV} {
    figure open_margin_mv open_inside open {{3 4} 1}
} 1.000000

test close-just-past {a window closing 1 mV before the crossing gives -1 mV} {
    figure close_margin_mv close_past close {{4 5} -1}
} -1.000000

test close-just-inside {a window closing 1 mV after the crossing gives 1 mV} {
    figure close_margin_mv close_inside close {{4 5} 1}
} 1.000000

test recrossing-one {one dip back under the threshold on one edge is one recrossing} {
    figure recrossings one_dip dips {{2 5} 1}
} 1.000000

test recrossing-falling {a falling edge that comes back over the threshold is one recrossing} {
    figure recrossings falling_dip falling_dips {{4 6} 1}
} 1.000000

# The worst in either order

test worst-stage-open {the least open margin is found on the first or the last stage} {
    list [figure open_margin_mv stage_open_a open {{1 4} 10 {5 4} 20}] \
        [figure open_margin_mv stage_open_b open {{1 4} 20 {5 4} 10}]
} {10.000000 10.000000}

test worst-stage-close {the least close margin is found on the first or the last stage} {
    list [figure close_margin_mv stage_close_a close {{1 4} 10 {5 4} 20}] \
        [figure close_margin_mv stage_close_b close {{1 4} 20 {5 4} 10}]
} {10.000000 10.000000}

test worst-stage-recrossings {the most recrossings are found on the first or the last stage} {
    list [figure recrossings stage_dips_a dips {{1 4} 2 {5 4} 1}] \
        [figure recrossings stage_dips_b dips {{1 4} 1 {5 4} 2}]
} {2.000000 2.000000}

# The first judged edge of stage 3 is edge 2, the last is edge 8.
test worst-edge-open {the least open margin is found on the first or the last edge} {
    list [figure open_margin_mv edge_open_a open {{3 2} 15 {3 8} 25}] \
        [figure open_margin_mv edge_open_b open {{3 2} 25 {3 8} 15}]
} {15.000000 15.000000}

test worst-edge-close {the least close margin is found on the first or the last edge} {
    list [figure close_margin_mv edge_close_a close {{3 2} 15 {3 8} 25}] \
        [figure close_margin_mv edge_close_b close {{3 2} 25 {3 8} 15}]
} {15.000000 15.000000}

test worst-edge-recrossings {the most recrossings are found on the first or the last edge} {
    list [figure recrossings edge_dips_a dips {{3 2} 2 {3 8} 1}] \
        [figure recrossings edge_dips_b dips {{3 2} 1 {3 8} 2}]
} {2.000000 2.000000}

# Failures

test missing-column {a transient without one stage's vc fails} {
    measure missing_column drop v(xdut.xstage3.vc)
} {error: tran.txt has no column for xdut.xstage3.vc (the netlist may lack it)}

test idle-window {a vc that never moves, as a probe on a missing node leaves it, fails} {
    measure idle idle 2
} {error: stage 2: xstage2.vc stays at 0.000 V (the netlist may lack the node)}

test garbled-line {a garbled line fails} {
    broken garbled {replace_line [file join $folder tran.txt] 40 " 1.0e-9 1.8 0.x"}
} {error: tran.txt: line 40 has 3 fields for 12 columns}

test garbled-number {a field that is no number fails} {
    broken garbled_number {replace_line [file join $folder sweep24.txt] 7 " 0.03 0.1 0.2 0.3 nan 0.5"}
} {error: sweep24.txt: line 7 holds 'nan', which is no number}

test empty-file {an empty transient fails} {
    broken empty {close [open [file join $folder tran.txt] w]}
} {error: tran.txt holds no data}

test header-only {a sweep with its header alone fails} {
    broken header {
        set path [file join $folder sweep5.txt]
        set file [open $path]
        set header [gets $file]
        close $file
        set file [open $path w]
        puts $file $header
        close $file
    }
} {error: sweep5.txt holds no data}

test missing-file {a missing sweep fails} -body {
    broken missing {file delete [file join $folder sweep13.txt]}
} -match glob -result {error: no data file sweep13.txt in *}

test never-opens {a window that never opens on one edge fails, naming the stage and the edge} {
    measure never_opens shut {{2 5}}
} {error: stage 2: the window never opens on the rising edge at 108.588 ns (vc peaks at 0.000 V)}

test never-closes {a window still open at the next fall fails} -body {
    measure never_closes stuck {{4 3}}
} -match glob -result {error: stage 4: the window never closes on the rising edge at * ns}

test opens-twice {a window that opens twice on one edge fails} -body {
    measure opens_twice twice {{5 6}}
} -match glob -result {error: stage 5: the window opens 2 times on the rising edge at * ns}

test no-crossing {a sweep whose output never meets its input fails} {
    measure no_crossing flat 3
} {error: stage 3 threshold (sweep24.txt, ring3 against ring2): no crossing of output and input}

test several-crossings {a sweep that meets its input three times fails} -body {
    measure several several 4
} -match glob -result {error: stage 4 threshold (sweep13.txt, ring4 against ring3): 3 crossings of output and input, at *}

test no-edge {a ring that rises only three times leaves stage 1 no edge to judge} {
    measure no_edge periods 3
} {error: stage 1: no rising edge of ring1 to measure after 44.788 ns}

test too-short {a ring that rises twice cannot settle} {
    measure too_short periods 2
} {error: ring1 rose 2 times, fewer than the 3 to settle}

test script-pass {the script prints the figures as name = number lines} {
    generate::case [file join $work script_pass]
    set figures [ngspice::figures [exec tclsh [file join $root enaros window.tcl] [file join $work script_pass]]]
    lsort [dict keys $figures]
} {close_margin_mv open_margin_mv recrossings threshold1_mv threshold2_mv threshold3_mv threshold4_mv threshold5_mv}

test script-fail {a failing run exits non-zero and prints no figure} {
    generate::case [file join $work script_fail] shut {{3 4}}
    set status [catch {exec tclsh [file join $root enaros window.tcl] [file join $work script_fail] 2>@1} output]
    list $status [dict size [ngspice::figures $output]] [string match "*stage 3: the window never opens*" $output]
} {1 0 1}

test script-signoff-dir {the script reads SIGNOFF_DIR when no folder is given} {
    generate::case [file join $work script_env]
    set env(SIGNOFF_DIR) [file join $work script_env]
    set figures [ngspice::figures [exec tclsh [file join $root enaros window.tcl]]]
    unset env(SIGNOFF_DIR)
    dict get $figures open_margin_mv
} 40.00

# The bench with ngspice

test deck-schematic {the bench and its post on the schematic netlist at tt print every figure} {
    lassign [bench schematic [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice] \
        [kit_models $typical]] status post output figures
    puts $output
    set ::schematic_figures $figures
    list $status $post [lsort [dict keys $figures]]
} {0 0 {close_margin_mv open_margin_mv recrossings threshold1_mv threshold2_mv threshold3_mv threshold4_mv threshold5_mv}}

# Stage 3's threshold from the block's sweep against one stage swept on its own, biased
# from a disabled block, each with the switch held off; both are DC on the same devices, so
# they must agree within 5 mV. With its switch free the lone stage read 15 mV lower.
test deck-one-stage {the bench's stage 3 threshold matches a DC sweep of one stage at tt} {
    set netlist [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice]
    set deck [ngspice::bench [file join $cases stage.spice] [kit_models $typical] $typical $netlist]
    set alone [dict get [ngspice::run [file join $work one_stage] $deck] threshold_mv]
    set block [dict get $::schematic_figures threshold3_mv]
    puts [format "stage 3 threshold at tt: %.1f mV in the block, %.1f mV alone" $block $alone]
    expr {abs($block - $alone) <= 5.0}
} 1

test deck-missing-node {the bench on a ring whose stage 1 lacks vc fails} {
    set file [open [file join $cases ring.spice]]
    set text [read $file]
    close $file
    regsub {(\.subckt stage_en[^\n]*\n(?:[^\n]*\n)*?)xgate in next vc } $text {\1xgate in next gate } text
    file mkdir $work
    set netlist [file join $work ring_no_vc1.spice]
    set file [open $netlist w]
    puts -nonewline $file "* ring.spice with stage 1's vc renamed gate (tests/window.test)\n$text"
    close $file
    lassign [bench missing_node $netlist [concat [kit_models $typical] {".param cring=50f"}]] \
        status post output figures
    list $status $post [dict size $figures] [string match "*stage 1: xstage1.vc stays at*" $output]
} {0 1 0 1}

test deck-slow-ring {a ring too slow for 8 rises in 1.5 us writes no transient and prints no figure} {
    lassign [bench slow [file join $cases slow.spice] {}] status post output figures folder
    set log [ngspice::slurp [file join $folder run.log]]
    list $status $post [dict size $figures] [file exists [file join $folder tran.txt]] \
        [string match "*ring1 rose 6 times in 1.5 us, too few*" $log] [string match "*no data file tran.txt*" $output]
} {0 1 0 0 1 1}

cleanupTests
