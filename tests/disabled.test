package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root enaros netlist.tcl]
source [file join $root enaros disabled.tcl]
set cases [file join $root tests cases disabled]

# the inverter style, rendered afresh from its sizes
set inverter [file join $root build tests disabled ro_inv5.sky130.spice]
file mkdir [file dirname $inverter]
exec [file join $root bin enaros] render --kit sky130 --style inverter \
    --sizes [file join $root blocks ro_inv5 sizes.sky130.tcl] --out $inverter

proc quiet {level stop off_current stop_current} {
    dict create off_level_pct $level stop_level_pct $stop idd_off_ua $off_current idd_stop_ua $stop_current
}

test level-just-inside {a node 4.99 % from its rail passes} {
    disabled::judge tt [quiet 4.99 0.0 8.0 8.0] 8.0
} {}

test level-just-past {a node 5.01 % from its rail fails} {
    llength [disabled::judge tt [quiet 5.01 0.0 8.0 8.0] 8.0]
} 1

test stop-level-just-past {a node off its rail after stopping fails} {
    llength [disabled::judge tt [quiet 0.0 5.01 8.0 8.0] 8.0]
} 1

test current-just-inside {1.099 times the bias current passes} {
    disabled::judge tt [quiet 0.0 0.0 8.792 8.0] 8.0
} {}

test current-just-past {1.101 times the bias current fails} {
    llength [disabled::judge tt [quiet 0.0 0.0 8.808 8.0] 8.0]
} 1

test stop-current-just-past {a stopped ring drawing 1.101 times the bias current fails} {
    llength [disabled::judge tt [quiet 0.0 0.0 8.0 8.808] 8.0]
} 1

test both-orders {either figure over its limit is reported, whichever comes first} {
    list [llength [disabled::judge tt [quiet 6.0 0.0 8.0 8.0] 8.0]] \
        [llength [disabled::judge tt [quiet 0.0 6.0 8.0 8.0] 8.0]] \
        [llength [disabled::judge tt [quiet 6.0 7.0 9.0 9.0] 8.0]]
} {1 1 4}

test no-bias {a zero or missing bias current is an error} {
    list [catch {disabled::judge tt [quiet 0 0 1 1] 0}] [catch {disabled::judge tt [quiet 0 0 1 1] ""}]
} {1 1}

test off-current-just-inside {at 125 C the schematic's off current is allowed beside the bias, with the margin on both} {
    disabled::judge ff_hot_low [quiet 0.0 0.0 15.77 15.77] 11.0 3.34
} {}

test off-current-just-past {past the margin on the bias and the off current fails} {
    llength [disabled::judge ff_hot_low [quiet 0.0 0.0 15.78 15.0] 11.0 3.34]
} 1

test off-current-below-bias {an off current under zero is taken as zero, not as a lower limit} {
    list [disabled::judge tt [quiet 0.0 0.0 8.79 8.79] 8.0 -0.002] \
        [llength [disabled::judge tt [quiet 0.0 0.0 8.81 8.0] 8.0 -0.002]]
} {{} 1}

test off-current-garbled {an off current that is not a number is an error} {
    list [catch {disabled::judge tt [quiet 0 0 1 1] 8.0 ""}] [catch {disabled::judge tt [quiet 0 0 1 1] 8.0 abc}]
} {1 1}

test biased-bias-garbled {a block with bias devices fails a corner whose bias current is missing, garbled or zero} {
    lmap ibias {"" abc 0 -1.0} {catch {disabled::judge sf [quiet 0 0 1 1] $ibias 0.5 {xmbd xmbm}}}
} {1 1 1 1}

test unbiased-off-current-only {without bias devices the limit is the margin on the off current alone} {
    list [disabled::judge ff_hot_low [quiet 0.0 0.0 0.3546 0.3546] 0 0.3215 {}] \
        [llength [disabled::judge ff_hot_low [quiet 0.0 0.0 0.3547 0.3215] 0 0.3215 {}]] \
        [llength [disabled::judge ff_hot_low [quiet 0.0 0.0 0.3215 0.3547] 0 0.3215 {}]]
} {{} 1 1}

test unbiased-floor {a cold block without bias devices may draw a nanoampere over its off current} {
    list [disabled::judge ff_cold [quiet 0.0 0.0 0.0011 0.0011] 0 0.0001 {}] \
        [llength [disabled::judge ff_cold [quiet 0.0 0.0 0.0012 0.0001] 0 0.0001 {}]] \
        [llength [disabled::judge ff_cold [quiet 0.0 0.0 0.0001 0.0012] 0 0.0001 {}]]
} {{} 1 1}

test unbiased-levels {without bias devices a node off its rail still fails} {
    llength [disabled::judge tt [quiet 5.01 0.0 0.0004 0.0004] 0 0.0004 {}]
} 1

test unbiased-bias-current {a block without bias devices fails a corner that shows a bias current} {
    lmap ibias {8.0 "" abc} {catch {disabled::judge tt [quiet 0 0 1 1] $ibias 0.5 {}}}
} {1 1 1}

test devices-stealing {the stealing netlist holds both bias devices} {
    disabled::bias_devices [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice] ro_steal5
} {xmbd xmbm}

test devices-inverter {the inverter netlist holds no bias device} {
    disabled::bias_devices $inverter ro_steal5
} {}

test devices-half {a bias diode without its mirror is an error} -body {
    disabled::bias_devices [file join $cases half_bias.spice] ro_steal5
} -returnCodes error -match glob -result "*holds xmbd but not all*"

test devices-renamed {bias lines whose devices go by other names are an error, not a block without a bias} -body {
    disabled::bias_devices [file join $cases renamed_bias.spice] ro_steal5
} -returnCodes error -match glob -result "*has the bias lines vbn vbp but none of the bias devices*"

test deck-inverter {the inverter's bias deck probes no bias device and prints a zero bias current} {
    set deck [disabled::bias_deck {} {name tt process tt vdd 1.8 temp 27} $inverter ro_steal5]
    list [string match *xmbd* $deck] [string match *vbn* $deck] [string match "*let ibias_ua = 0\n*" $deck]
} {0 0 1}

test deck-stealing {the stealing bias deck sums both bias devices} {
    set deck [disabled::bias_deck {} {name tt process tt vdd 1.8 temp 27} \
        [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice] ro_steal5]
    list [string match {*@m.xdut.xmbd.*+ @m.xdut.xmbm.*} $deck] [string match *v(xdut.vbn)* $deck]
} {1 1}

test log-read {the figures of a startup log are read} {
    dict get [disabled::figures [file join $cases good.txt]] idd_stop_ua
} 8.7818

test log-garbled {a garbled value fails} -body {
    disabled::figures [file join $cases garbled.txt]
} -returnCodes error -match glob -result "*idd_off_ua*"

test log-missing-figure {a log without the stopped figures fails} -body {
    disabled::figures [file join $cases missing_stop.txt]
} -returnCodes error -match glob -result "*prints no idd_stop_ua*"

test log-missing {a missing log fails} -body {
    disabled::figures [file join $cases nothing.txt]
} -returnCodes error -match glob -result "*no startup run log*"

cleanupTests
