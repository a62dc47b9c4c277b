package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root enaros netlist.tcl]
source [file join $root enaros disabled.tcl]
source [file join $root kits sky130.tcl]
source [file join $root blocks ro_steal5 sizes.sky130.tcl]
set netlist [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice]

# The xhigh body at 2000 ohm/sq with its narrow-width correction and temperature
# coefficient, two heads, and the mirror branch carrying the resistor's current again
proc hand_bias {length vbn vdd temp} {
    set width [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set body [expr {2000.0 * ($length - 0.0592) / $width * (1 + (-1.47e-3 - 5e-7 * 2000) * ($temp - 25))}]
    set heads [expr {2 * 188.2 / ($width + 1.41)}]
    return [expr {2e6 * ($vdd - $vbn) / ($body + $heads)}]
}

test bias-by-hand {the probed bias current equals the resistor current worked by hand, twice} {
    set corner {name tt process tt vdd 1.8 temp 27}
    set deck [disabled::bias_deck [kit_models $corner] $corner $netlist ro_steal5]
    set figures [ngspice::run [file join $root build tests bias] $deck]
    set hand [hand_bias [dict get $sizes r_length] [dict get $figures vbn] 1.8 27]
    set error [expr {abs([dict get $figures ibias_ua] - $hand) / $hand}]
    expr {$error < 0.02 ? "agree" : "differ: [dict get $figures ibias_ua] uA probed, $hand uA by hand"}
} agree

test bias-none {the inverter ring draws only its off current with en low} {
    set inverter [file join $root build tests bias ro_inv5.sky130.spice]
    file mkdir [file dirname $inverter]
    exec [file join $root bin enaros] render --kit sky130 --style inverter \
        --sizes [file join $root blocks ro_inv5 sizes.sky130.tcl] --out $inverter
    set corner {name tt process tt vdd 1.8 temp 27}
    set deck [disabled::bias_deck [kit_models $corner] $corner $inverter ro_steal5]
    set figures [ngspice::run [file join $root build tests bias_none] $deck]
    list [expr {[dict get $figures ibias_ua] == 0}] [expr {[dict get $figures idd_ua] > 0 && [dict get $figures idd_ua] < 0.01}]
} {1 1}

cleanupTests
