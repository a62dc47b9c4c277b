package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root benches startup.tcl]
set netlist [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice]
set work [file join $root build tests bench]

# Two fixed nodes at 0.3 V and 1.6 V on a 1.8 V supply: the worse is 0.3 V from its rail
proc worst_of {first second} {
    set deck "* worst node\nvdd vdd 0 1.8\nva na 0 $first\nvb nb 0 $second\nra na 0 1k\nrb nb 0 1k\n.option klu\n"
    append deck ".control\nop\nlet supply = v(vdd)\nlet half = supply / 2\n"
    append deck [startup::worst {na nb} op]
    append deck "print worst\n.endc\n.end\n"
    dict get [ngspice::run [file join $::work worst_$first] $deck] worst
}

test worst-first {the worse node first} {
    format %.4f [worst_of 0.3 1.6]
} 0.3000

test worst-second {the worse node second} {
    format %.4f [worst_of 1.6 0.3]
} 0.3000

test worst-high-side {a node near vdd counts from vdd} {
    format %.4f [worst_of 1.4 0.1]
} 0.4000

# 8 inner nets a stage (p1 n1 st vc p2 a high vg), ne in stage 1, ring1 to ring5 and the
# buffer's o1 buf1 o2 buf2, and out: 40 + 1 + 5 + 4 + 1
test probes-found {every stage node of the netlist is probed, the bias lines are not} {
    set probes [startup::probes_of $netlist ro_steal5 {vbn vbp}]
    list [expr {"xdut.ring3" in $probes}] [expr {"xdut.xstage4.vc" in $probes}] \
        [expr {"xdut.xstage1.ne" in $probes}] [expr {"xdut.vbn" in $probes}] [llength $probes]
} {1 1 1 0 51}

test probes-no-cell {a netlist without the cell fails} -body {
    startup::probes_of $netlist nocell {vbn vbp}
} -returnCodes error -match glob -result "*no subcircuit nocell*"

test probes-no-file {a missing netlist fails} -body {
    startup::probes_of [file join $work none.spice] ro_steal5 {}
} -returnCodes error -match glob -result "*no such file*"

test ngspice-error {an ngspice error fails the run} -body {
    ngspice::run [file join $work broken] "* broken\nv1 a 0 1\nx1 a b nosuchcell\n.option klu\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result "*ngspice failed*"

test ngspice-failed-measure {a measure that finds nothing fails the run} -body {
    ngspice::run [file join $work measure] "* measure\nv1 a 0 1\nr1 a 0 1k\n.option klu\n.control\ntran 1n 10n\nmeas tran t1 when v(a)=2 rise=1\n.endc\n.end\n"
} -returnCodes error -match glob -result "*ngspice failed*"

cleanupTests
