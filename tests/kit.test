package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros spec.tcl]
source [file join $root kits sky130.tcl]
set cases [file join $root tests cases spec]

test spec-corners {the locked limits name the five CI corners} {
    set names {}
    foreach corner [spec::corners [spec::read [file join $root signoff ro_steal5_sky130.limits.toml]]] {
        lappend names [dict get $corner name]
    }
    set names
} {tt ss_hot ff_cold sf fs}

test spec-configuration {the configuration adds its own corners after the locked five} {
    set names {}
    foreach corner [dict get [spec::configuration [file join $root signoff ro_steal5_sky130.toml]] corner] {
        lappend names [dict get $corner name]
    }
    set names
} {tt ss_hot ff_cold sf fs ff_cold_rhigh sf_cold_low ff_hot_low}

proc corner_names {path} {
    lmap corner [dict get [spec::configuration $path] corner] {dict get $corner name}
}

test spec-include-list {a list of includes adds up, the limits file's corners first} {
    corner_names [file join $cases list.toml]
} {tt hot own}

test spec-include-nested {an included file's own include is read, and its limits go first} {
    corner_names [file join $cases nested.toml]
} {tt hot cold}

test spec-include-missing {a missing included file fails, named} -body {
    spec::configuration [file join $cases missing_include.toml]
} -returnCodes error -match glob -result "*includes tests/cases/spec/none.toml, and there is no such file*"

test spec-include-garbled {a garbled included file fails} -body {
    spec::configuration [file join $cases garbled_include.toml]
} -returnCodes error -match glob -result "*cannot read *garbled.limits.toml*"

test spec-study-blocks {the study blocks take the project's corners and rows but no window row} {
    lmap style {inv5 starved5} {
        set config [spec::configuration [file join $root signoff ro_${style}_sky130.toml]]
        list [llength [dict get $config corner]] [lsearch -all -inline -glob [lmap row [dict get $config spec] {dict get $row name}] window_*] \
            [lmap bench [dict get $config bench] {dict get $bench name}]
    }
} {{8 {} {osc startup jitter}} {8 {} {osc startup jitter}}}

test spec-missing {a missing limits file fails} -body {
    spec::read [file join $cases none.limits.toml]
} -returnCodes error -match glob -result "*no limits file*"

test spec-garbled {a garbled limits file fails} -body {
    spec::read [file join $cases garbled.limits.toml]
} -returnCodes error -match glob -result "*cannot read*"

test models-typical {a typical corner loads the kit's section} {
    kit_models {process tt}
} [list ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"]

test models-passive {high passives are swapped into the slow section} {
    set lines [kit_models {process ss res high cap high}]
    list [llength [lsearch -all $lines *parameters_fet_ss*]] [llength [lsearch -all $lines *parameters_res_high*]] \
        [llength [lsearch -all $lines *res_high__cap_high.spice*]] [llength [lsearch -all $lines *_nom*]]
} {1 1 1 0}

test models-bad-process {an unknown process fails} -body {
    kit_models {process xx}
} -returnCodes error -match glob -result "*no process corner*"

test models-split-passives {res and cap apart fail} -body {
    kit_models {process tt res high cap typ}
} -returnCodes error -match glob -result "*move together*"

test check-nokit {the disabled check refuses a kit that has no kit file} -body {
    exec tclsh [file join $root enaros check_disabled.tcl] [file join $cases nokit.limits.toml] \
        [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice] . [file join $root build tests nokit]
} -returnCodes error -match glob -result "*no kit file for 'nokit'*"

cleanupTests
