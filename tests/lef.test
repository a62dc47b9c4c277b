package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root enaros lef.tcl]
set cases [file join $root tests cases lef]
set work [file join $root build tests lef]
file mkdir $work
set ports {en {input signal} out {output signal} vdd {inout power} vss {inout ground}}
set pin_options {--pin en:input --pin out:output --pin vdd:inout:power --pin vss:inout:ground}

set good [ngspice::slurp [file join $cases good.lef]]

proc write {name text} {
    set path [file join $::work $name.lef]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# good.lef with each pair of the map replaced once
proc variant {name map} {
    set text $::good
    foreach {from to} $map {
        set at [string first $from $text]
        if {$at < 0} { error "variant $name: '$from' is not in good.lef" }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    write $name $text
}

proc misses {path} {
    lef::misses [lef::pins $path] $::ports
}

# the command's exit code and its output, stderr included
proc enaros {args} {
    if {[catch {exec [file join $::root bin enaros] lef-pins {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Pins
test good {every pin with its direction and use passes} {
    misses [file join $cases good.lef]
} {}

test unset {pins written without port class or use, as the generator wrote them, fail} {
    misses [file join $cases unset.lef]
} [list {en: no DIRECTION, want INPUT} {out: no DIRECTION, want OUTPUT} \
       {vdd: no DIRECTION, want INOUT} {vdd: no USE, want POWER} \
       {vss: no DIRECTION, want INOUT} {vss: no USE, want GROUND}]

test one-direction-missing {out alone without DIRECTION fails} {
    misses [variant out_no_direction {"DIRECTION OUTPUT ;\n" ""}]
} {{out: no DIRECTION, want OUTPUT}}

test power-use-missing {vdd alone without USE fails} {
    misses [variant vdd_no_use {"USE POWER ;\n" ""}]
} {{vdd: no USE, want POWER}}

test ground-use-missing {vss alone without USE fails} {
    misses [variant vss_no_use {"USE GROUND ;\n" ""}]
} {{vss: no USE, want GROUND}}

test signal-use-missing {a signal pin without USE passes, since LEF takes it for a signal} {
    misses [variant en_no_use {"USE SIGNAL ;\n" ""}]
} {}

test power-as-ground {vdd with USE GROUND fails} {
    misses [variant vdd_ground {"USE POWER" "USE GROUND"}]
} {{vdd: USE GROUND, want POWER}}

test ground-as-power {vss with USE POWER fails} {
    misses [variant vss_power {"USE GROUND" "USE POWER"}]
} {{vss: USE POWER, want GROUND}}

test supplies-swapped {vdd and vss with each other's use both fail} {
    misses [variant supplies_swapped {"USE POWER" "USE X" "USE GROUND" "USE POWER" "USE X" "USE GROUND"}]
} {{vdd: USE GROUND, want POWER} {vss: USE POWER, want GROUND}}

test input-as-output {en with DIRECTION OUTPUT fails} {
    misses [variant en_output {"DIRECTION INPUT" "DIRECTION OUTPUT"}]
} {{en: DIRECTION OUTPUT, want INPUT}}

test output-as-input {out with DIRECTION INPUT fails} {
    misses [variant out_input {"DIRECTION OUTPUT" "DIRECTION INPUT"}]
} {{out: DIRECTION INPUT, want OUTPUT}}

test signal-as-power {en with USE POWER fails} {
    misses [variant en_power {"USE SIGNAL" "USE POWER"}]
} {{en: USE POWER, want SIGNAL}}

test supply-as-input {vdd with DIRECTION INPUT fails} {
    misses [variant vdd_input {"DIRECTION INOUT" "DIRECTION INPUT"}]
} {{vdd: DIRECTION INPUT, want INOUT}}

test pin-missing {a LEF without the vss pin fails naming it} {
    set start [string first "  PIN vss" $good]
    set end [string first "  END vss\n" $good]
    misses [write no_vss [string replace $good $start [expr {$end + 9}] ""]]
} {{vss: no such pin}}

test pin-extra {a pin that the block has no port for fails} {
    misses [variant extra {"  PIN vss" "  PIN trim\n    DIRECTION INPUT ;\n  END trim\n  PIN vss"}]
} {{trim: a pin that the block has no port for}}

test lower-case {lower-case statements read as upper-case ones} {
    misses [variant lower {"DIRECTION INPUT" "direction input" "USE POWER" "use power"}]
} {}

# Garbled and missing input
test missing-file {a missing LEF is an error} -body {
    lef::pins [file join $work nothing.lef]
} -returnCodes error -match glob -result {lef: can't read *nothing.lef}

test empty-file {a LEF without a macro is an error} -body {
    lef::pins [write empty ""]
} -returnCodes error -match glob -result {lef: *empty.lef holds 0 macros, not one}

test two-macros {a LEF of two macros is an error} -body {
    lef::pins [variant two_macros {"END LIBRARY" "MACRO other\nEND other\nEND LIBRARY"}]
} -returnCodes error -match glob -result {lef: *two_macros.lef holds 2 macros, not one}

test misspelt {a misspelt statement in a pin is an error naming its line} -body {
    lef::pins [variant misspelt {"DIRECTION OUTPUT" "DIRECTON OUTPUT"}]
} -returnCodes error -match glob -result {lef: *misspelt.lef line 20 is not a pin statement: *DIRECTON OUTPUT ;}

test no-semicolon {a DIRECTION without its ';' is an error} -body {
    lef::pins [variant no_semicolon {"DIRECTION INPUT ;" "DIRECTION INPUT"}]
} -returnCodes error -match glob -result {lef: *line 11 is not a DIRECTION statement: *}

test use-twice {a second USE in one pin is an error} -body {
    lef::pins [variant use_twice {"USE POWER ;" "USE POWER ;\n    USE GROUND ;"}]
} -returnCodes error -match glob -result {lef: *gives the pin vdd a second USE}

test port-garbled {a port statement that LEF has not is an error} -body {
    lef::pins [variant port_garbled {"LAYER met2 ;" "LAYR met2 ;"}]
} -returnCodes error -match glob -result {lef: *line 15 is not a port statement: *}

test pin-not-closed {a LEF that ends inside a pin is an error} -body {
    lef::pins [write unclosed [string range $good 0 [expr {[string first "  END vss" $good] - 1}]]]
} -returnCodes error -match glob -result {lef: *unclosed.lef ends inside the pin vss}

test pin-closed-wrong {a pin closed under another name is an error} -body {
    lef::pins [variant closed_wrong {"END out" "END en"}]
} -returnCodes error -match glob -result {lef: *does not close the pin out: *}

test pin-twice {a pin opened twice is an error} -body {
    lef::pins [variant pin_twice {"  PIN vss" "  PIN vdd\n  END vdd\n  PIN vss"}]
} -returnCodes error -match glob -result {lef: *opens the pin vdd a second time}

# Options
test option-bad-direction {a direction that LEF has not is refused} -body {
    lef::options {--lef x.lef --pin en:in}
} -returnCodes error -match glob -result {lef: --pin wants NAME:DIRECTION*not 'en:in'}

test option-bad-use {a use that LEF has not is refused} -body {
    lef::options {--lef x.lef --pin vdd:inout:supply}
} -returnCodes error -match glob -result {lef: --pin wants*not 'vdd:inout:supply'}

test option-no-direction {a pin without a direction is refused} -body {
    lef::options {--lef x.lef --pin en}
} -returnCodes error -match glob -result {lef: --pin wants*not 'en'}

test option-twice {a pin named twice is refused} -body {
    lef::options {--lef x.lef --pin en:input --pin en:output}
} -returnCodes error -result {lef: --pin names en twice}

test option-no-lef {--lef is needed} -body {
    lef::options {--pin en:input}
} -returnCodes error -result {lef: --lef is missing}

test option-no-pin {at least one --pin is needed} -body {
    lef::options {--lef x.lef}
} -returnCodes error -result {lef: no --pin}

test option-signal-default {a pin without a use is a signal} {
    dict get [lef::options {--lef x.lef --pin en:input --pin vdd:inout:power}] ports
} {en {input signal} vdd {inout power}}

# The command
test command-pass {the command exits 0 on a good LEF} {
    lassign [enaros --lef [file join $cases good.lef] {*}$pin_options] code output
    list $code [regexp {^en +input +input +signal +signal *$} [lindex [split $output \n] 1]]
} {0 1}

test command-miss {the command exits 1 and names each miss} {
    lassign [enaros --lef [file join $cases unset.lef] {*}$pin_options] code output
    list $code [regexp -all -line {^\S+: no (DIRECTION|USE)} $output]
} {1 6}

test command-error {the command exits 2 on a missing LEF} {
    lassign [enaros --lef [file join $work nothing.lef] {*}$pin_options] code output
    list $code [string match "enaros lef-pins: lef: can't read *" $output]
} {2 1}

cleanupTests
