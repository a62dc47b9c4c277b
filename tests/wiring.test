package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root enaros netlist.tcl]
source [file join $root enaros wiring.tcl]
set cases [file join $root tests cases wiring]
set work [file join $root build tests wiring]
set ring {ring1 ring2 ring3 ring4 ring5}

proc loads {name nets} {
    set circuit [netlist::read [file join $::cases $name]]
    netlist::capacitance $circuit [wiring::cell $circuit] $nets
}

proc femtofarads {loads} {
    dict map {net farads} $loads {format %.4f [expr {$farads * 1e15}]}
}

# misses of one group at the default spread
proc misses {name group} {
    lindex [wiring::table [loads $name $group] [list $group] $wiring::spread_pct] 1
}

# the command's exit code and its output, stderr included
proc enaros {args} {
    if {[catch {exec [file join $::root bin enaros] wiring {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Spread
test balanced {five ring nets within a percent of their mean pass} {
    misses balanced.spice $ring
} {}

test heavy-just-past {ring5 16 % above the mean fails and is named} {
    set found [misses heavy_16.spice $ring]
    list [llength $found] [string match "ring5 is 16.0 % above*" [lindex $found 0]]
} {1 1}

test heavy-just-inside {ring5 14 % above the mean passes} {
    misses heavy_14.spice $ring
} {}

test light {ring3 20 % below the mean fails and is named} {
    set found [misses light_20.spice $ring]
    list [llength $found] [string match "ring3 is 20.0 % below*" [lindex $found 0]]
} {1 1}

test heavy-first {the heavy net listed first fails, exit 1, named} {
    lassign [enaros --netlist [file join $cases heavy_16.spice] --nets "ring5 ring1 ring2 ring3 ring4"] code output
    list $code [regexp -line {^ring5 is 16.0 % above} $output]
} {1 1}

test heavy-last {the heavy net listed last fails, exit 1, named} {
    lassign [enaros --netlist [file join $cases heavy_16.spice] --nets $ring] code output
    list $code [regexp -line {^ring5 is 16.0 % above} $output]
} {1 1}

test command-passes {a balanced group exits 0 and prints every net and the mean} {
    lassign [enaros --netlist [file join $cases balanced.spice] --nets $ring] code output
    list $code [llength [split $output \n]] [regexp -line {^ring2\s+1.21 fF\s+\+0.8 %$} $output] \
        [regexp -line {^mean\s+1.20 fF$} $output]
} {0 6 1 1}

test spread-option {a wider spread lets ring5 at 16 % pass, a narrower one fails at 14 %} {
    list [lindex [enaros --netlist [file join $cases heavy_16.spice] --nets $ring --spread 17] 0] \
        [lindex [enaros --netlist [file join $cases heavy_14.spice] --nets $ring --spread 13.5] 0]
} {0 1}

test two-groups {each group is judged against its own mean} {
    lassign [enaros --netlist [file join $cases light_20.spice] --nets "ring1 ring2" --nets "ring4 ring5"] code output
    list $code [regexp -all -line {^mean\s+1.31 fF$} $output]
} {0 2}

# Summing
test coupling {a capacitor between two listed nets counts for both} {
    femtofarads [loads coupled.spice {ring1 ring2}]
} {ring1 3.0000 ring2 3.0000}

test coupling-one-listed {a capacitor to an unlisted net still loads the listed one} {
    femtofarads [loads coupled.spice ring1]
} {ring1 3.0000}

test same-net {a capacitor between two pieces of one net is left out} {
    femtofarads [loads same_net.spice {ring1 ring2}]
} {ring1 1.0000 ring2 1.0000}

test suffix {values with scale suffixes and unit letters} {
    femtofarads [loads suffix.spice {ring1 ring2}]
} {ring1 2.7000 ring2 2.8000}

# Errors
test missing-net {a net with no piece exits 2 and is named} {
    lassign [enaros --netlist [file join $cases balanced.spice] --nets "ring1 ring9"] code output
    list $code [string match "*net ring9 has no piece*" $output]
} {2 1}

test garbled-line {a line that is no element exits 2 with its line number} {
    lassign [enaros --netlist [file join $cases garbled.spice] --nets "ring1 ring2"] code output
    list $code [string match "*garbled.spice line 4 is not*" $output]
} {2 1}

test garbled-value {a value that is no number exits 2} {
    lassign [enaros --netlist [file join $cases garbled_value.spice] --nets "ring1 ring2"] code output
    list $code [string match "*line 4 has a value that is not a number: '1.0.5e-15'*" $output]
} {2 1}

test garbled-resistor {a resistor value that is no number exits 2, though the sums read only capacitors} {
    lassign [enaros --netlist [file join $cases garbled_resistor.spice] --nets "ring1 ring2"] code output
    list $code [string match "*garbled_resistor.spice line 3 has a value that is not a number: '1.2.3'*" $output]
} {2 1}

test missing-file {a missing netlist exits 2} {
    lassign [enaros --netlist [file join $cases nothing.spice] --nets "ring1 ring2"] code output
    list $code [string match "*nothing.spice*no such file*" $output]
} {2 1}

test three-fields {a C line with three fields exits 2} {
    lassign [enaros --netlist [file join $cases three_fields.spice] --nets "ring1 ring2"] code output
    list $code [string match "*three_fields.spice line 4 has no value*" $output]
} {2 1}

test unknown-option {an unknown option exits 2 and is named} {
    lassign [enaros --netlist [file join $cases balanced.spice] --nets $ring --limit 10] code output
    list $code [string match "*unknown option --limit*" $output]
} {2 1}

test no-subckt {a netlist without .subckt exits 2} {
    lassign [enaros --netlist [file join $cases no_subckt.spice] --nets "ring1 ring2"] code output
    list $code [string match "*has no .subckt*" $output]
} {2 1}

test one-net-group {a group of one net exits 2} {
    lassign [enaros --netlist [file join $cases balanced.spice] --nets $ring --nets ring1] code output
    list $code [string match "*fewer than two nets*" $output]
} {2 1}

test bad-spread {a spread that is no positive number exits 2} {
    lmap spread {0 -5 ten NaN} {
        lindex [enaros --netlist [file join $cases balanced.spice] --nets $ring --spread $spread] 0
    }
} {2 2 2 2}

test no-group {no --nets exits 2} {
    lindex [enaros --netlist [file join $cases balanced.spice]] 0
} 2

# ngspice second opinion
test extracted-sum {the sums of the extracted case, worked by hand} {
    femtofarads [loads extracted.spice {ring1 ring2}]
} {ring1 4.0396 ring2 2.4596}

test extracted-ac {the sums of the extracted case match 1 A AC into each net within 1 %} {
    set circuit [netlist::read [file join $cases extracted.spice]]
    set cell [wiring::cell $circuit]
    set nets {ring1 ring2 xstage2_a}
    set loads [netlist::capacitance $circuit $cell $nets]
    lmap row [wiring::ac_check $circuit $cell $loads $nets [file join $work extracted]] {
        expr {[lindex $row 3] < $wiring::ac_limit_pct}
    }
} {1 1 1}

test extracted-deck {the AC deck keeps the net's R and C, grounds the rest and drops the devices} {
    set circuit [netlist::read [file join $cases extracted.spice]]
    set deck [wiring::ac_deck $circuit [wiring::cell $circuit] ring2]
    list [regexp -line {^X} $deck] [regexp -line {^Rw11 } $deck] [regexp -line {^Cw0 } $deck] \
        [regexp -line {^Cw3 ring1__a_1507_1713n9 ring2__a_6829_1713n3 } $deck] \
        [regexp -line {^Cw3 0 ring2__a_6829_1713n3 4.3236e-16$} $deck] \
        [regexp -line {^Cw12 ring2 0 1.16e-16$} $deck] [regexp -line {^iwiring 0 ring2 dc 0 ac 1$} $deck]
} {0 0 0 0 1 1 1}

test check-ac-command {--check-ac passes on the extracted case, whose two nets are 24 % apart} {
    lassign [enaros --netlist [file join $cases extracted.spice] --nets "ring1 ring2" --spread 30 \
        --check-ac [file join $work command]] code output
    list $code [regexp -line {^ring1\s+4.040\s+4.040\s} $output] [regexp -line {^ring2\s+2.460\s+2.460\s} $output]
} {0 1 1}

test check-ac-miss {--check-ac exits 1 and names the net when ngspice sees a path the sum does not} {
    lassign [enaros --netlist [file join $cases shorted.spice] --nets "ring1 ring2" \
        --check-ac [file join $work shorted]] code output
    list $code [regexp -line {^ring1: the sum differs from ngspice} $output] [regexp -line {^ring2:} $output]
} {1 1 0}

cleanupTests
