package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice netlist noise fixture static} {
    source [file join $root enaros $part.tcl]
}
source [file join $root kits sky130.tcl]
set cases [file join $root tests cases noise]
set work [file join $root build tests noise]
set schematic [file join $root blocks ro_steal5 netlist schematic ro_steal5.sky130.spice]
file mkdir $work

# Model header as signoff writes it. The seed is fixed, but trnoise does not repeat in this
# ngspice whatever the seed, so every transient figure here is one draw.
set header [file join $work header.spice]
set file [open $header w]
puts $file [join [list {*}[kit_models {process tt}] ".temp 27" ".param vdd=1.8" ".option seed=1"] \n]
close $file

proc picoseconds {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

proc formatted {values} {
    lmap value $values {format %.5g $value}
}

# Amplitude

test amplitude-known {2e-24 A2/Hz at a 100 ps step needs 100 nA} {
    format %.6e [noise::amplitude 2e-24 100e-12]
} 1.000000e-07

test amplitude-zero {a zero density fails} -body {
    noise::amplitude 0 100e-12
} -returnCodes error -result {noise: density '0' is not a positive number}

test amplitude-negative {a negative density fails} -body {
    noise::amplitude -2e-24 100e-12
} -returnCodes error -result {noise: density '-2e-24' is not a positive number}

test amplitude-garbled {a density that is no number fails} -body {
    noise::amplitude 2e-24x 100e-12
} -returnCodes error -result {noise: density '2e-24x' is not a positive number}

test amplitude-step {a zero or garbled step fails} {
    list [catch {noise::amplitude 2e-24 0} zero] $zero [catch {noise::amplitude 2e-24 ps} garbled] $garbled
} {1 {noise: step '0' is not a positive time} 1 {noise: step 'ps' is not a positive time}}

# Step

test step-shortest {the shorter of two unequal edges sets the step, in either order} {
    list [picoseconds [noise::step {2.76e-9 3.1e-9}]] [picoseconds [noise::step {3.1e-9 2.76e-9}]]
} {138.0 138.0}

test step-just-under {an edge just under 20 ps leaves no whole picosecond} -body {
    noise::step {19.9e-12 3e-9}
} -returnCodes error -result {noise: the shortest edge, 1.99e-11 s, leaves no whole picosecond in a 20th of it}

test step-boundary {an edge of exactly 20 whole picoseconds gives that step, just under it one less} {
    list [picoseconds [noise::step 20e-12]] [picoseconds [noise::step 2.62e-9]] [picoseconds [noise::step 2.6199e-9]]
} {1.0 131.0 130.0}

test step-garbled {a garbled edge fails} -body {
    noise::step {2.76e-9 2.9ns}
} -returnCodes error -result {noise: edge time '2.9ns' is not a positive time}

test step-empty {no edges fail} -body {
    noise::step {}
} -returnCodes error -result {noise: no edge times to set the step from}

# Raw files

test raw-read {the hand-written plot reads back vector by vector} {
    set vectors [noise::read_raw [file join $cases good.txt]]
    list [dict keys $vectors] [formatted [dict get $vectors frequency]] [formatted [dict get $vectors onoise.m.x2.mp.1overf]]
} {{frequency onoise_spectrum onoise.m.x1.mn.1overf onoise.m.x1.mn.id onoise.m.x2.mp.1overf} {1000 10000 1e+05} {2e-12 1e-12 5e-13}}

test raw-missing {a missing raw file fails} -body {
    noise::read_raw [file join $cases none.txt]
} -returnCodes error -match glob -result {noise: no raw file */none.txt}

test raw-complex {a plot of complex values fails} -body {
    noise::read_raw [file join $cases complex.txt]
} -returnCodes error -match glob -result {noise: */complex.txt holds complex values, not a density}

test raw-short {a plot one number short fails} -body {
    noise::read_raw [file join $cases short.txt]
} -returnCodes error -match glob -result {noise: */short.txt holds 17 numbers, not 3 points of 5 vectors}

test raw-garbled {a garbled value fails} -body {
    noise::read_raw [file join $cases garbled.txt]
} -returnCodes error -match glob -result {noise: unreadable value '1.0O0000000000000e-12' in */garbled.txt}

# Spectrum

test spectrum-squares {the total is the density squared, the flicker part every 1overf generator squared and summed} {
    lassign [noise::spectrum [noise::read_raw [file join $cases good.txt]]] freqs total flicker
    list [formatted $total] [formatted $flicker] [formatted [noise::white $total $flicker]]
} {{9e-24 4e-24 1e-24} {8e-24 2e-24 5e-25} {1e-24 2e-24 5e-25}}

test spectrum-no-flicker {a plot without flicker generators fails} -body {
    noise::spectrum [dict create frequency {1e3 1e4} onoise_spectrum {1e-12 1e-12} onoise.m.x1.mn.id {1e-12 1e-12}]
} -returnCodes error -result {noise: the noise plot lists no flicker generator (run .noise with a summary count)}

test spectrum-no-total {a plot without the total density fails} -body {
    noise::spectrum [dict create frequency {1e3 1e4} onoise.m.x1.mn.1overf {1e-12 1e-12}]
} -returnCodes error -result {noise: the noise plot has no vector onoise_spectrum}

# White floor

test floor-just-inside {a decade 4.9 % from flat is taken and averaged} {
    formatted [noise::floor {1e3 2e3 5e3 1e4} {1.0e-24 1.049e-24 1.02e-24 1.0e-24}]
} {1.0172e-24 1000 10000}

test floor-just-past {a decade 5.1 % from flat fails} -body {
    noise::floor {1e3 2e3 5e3 1e4} {1.0e-24 1.051e-24 1.02e-24 1.0e-24}
} -returnCodes error -result {noise: the density is flat within 5 % over no decade from 1e3 to 1e4 Hz}

test floor-lowest-decade {of two flat decades the lowest is taken, whichever lies higher} {
    set freqs {1e3 3e3 1e4 3e4 1e5 3e5 1e6}
    list [formatted [noise::floor $freqs {1e-24 1e-24 1e-24 3e-24 2e-24 2e-24 2e-24}]] \
        [formatted [noise::floor $freqs {2e-24 2e-24 2e-24 3e-24 1e-24 1e-24 1e-24}]]
} {{1e-24 1000 10000} {2e-24 1000 10000}}

test floor-no-decade {a density that doubles every half decade has no floor} -body {
    noise::floor {1e3 3e3 1e4 3e4 1e5} {1e-24 2e-24 4e-24 8e-24 16e-24}
} -returnCodes error -result {noise: the density is flat within 5 % over no decade from 1e3 to 1e5 Hz}

test floor-unequal {unequal lengths fail} -body {
    noise::floor {1e3 1e4 1e5} {1e-24 1e-24}
} -returnCodes error -result {noise: 3 frequencies against 2 densities}

test floor-garbled {a garbled point fails} -body {
    noise::floor {1e3 x 1e4} {1e-24 1e-24 1e-24}
} -returnCodes error -result {noise: unreadable point 'x 1e-24'}

test floor-short {a spectrum shorter than a decade fails} -body {
    noise::floor {1e3 2e3 5e3} {1e-24 1e-24 1e-24}
} -returnCodes error -result {noise: the density is flat within 5 % over no decade from 1e3 to 5e3 Hz}

# Band and integration

test band-edges {a 130 ps step puts the band from 38.46 to 384.6 MHz} {
    lmap f [static::band 130e-12] {format %.4g [expr {$f / 1e6}]}
} {38.46 384.6}

test integrate-one-over-f {1/f over a decade integrates to ln 10 exactly} {
    set freqs {}
    for {set k 0} {$k <= 10} {incr k} { lappend freqs [expr {1e3 * pow(10, $k / 10.0)}] }
    format %.9f [static::integrate $freqs [lmap f $freqs {expr {1.0 / $f}}]]
} 2.302585093

test integrate-flat {a flat density at 40 points a decade integrates within 0.1 %, and so does its bandwidth} {
    set freqs {}
    for {set k 0} {$k <= 40} {incr k} { lappend freqs [expr {1e6 * pow(10, $k / 40.0)}] }
    set flat [lrepeat 41 2e-16]
    list [format %.3f [expr {[static::integrate $freqs $flat] / (9e6 * 2e-16)}]] \
        [format %.3f [expr {[static::bandwidth $freqs $flat] / 9e6}]]
} {1.000 1.000}

test integrate-unequal {unequal lengths fail} -body {
    static::integrate {1e3 1e4} {1e-16}
} -returnCodes error -result {static: 2 frequencies against 1 densities}

test integrate-garbled {a garbled point fails} -body {
    static::integrate {1e3 1e4} {1e-16 x}
} -returnCodes error -result {static: unreadable point '1e4 x'}

test integrate-falling {a falling frequency fails} -body {
    static::integrate {1e4 1e3} {1e-16 1e-16}
} -returnCodes error -result {static: frequency 1e3 does not rise from 1e4}

test bandwidth-empty {a band without noise fails} -body {
    static::bandwidth {1e3 1e4} {0 0}
} -returnCodes error -result {static: the band holds no noise}

# Record length

test steps-at-limit {a record of just under 400000 steps rounds up to the limit and passes} {
    static::steps [expr {1.0 / 399999.5}] 1 0.5
} 400000

test steps-past-limit {a record of just over 400000 steps fails} -body {
    static::steps [expr {1.0 / 400000.5}] 1 0.5
} -returnCodes error -result {static: 2.5e-06 Hz of band needs 400001 noise steps for a 50 % RMS error, over the limit of 400000}

test steps-garbled {a garbled bandwidth fails} -body {
    static::steps 4e8x 130e-12 0.01
} -returnCodes error -result {static: bandwidth '4e8x' is not a positive number}

# Flicker corner

test corner-interpolated {the corner lies where the flicker part crosses the white part, in log frequency} {
    format %.6g [static::corner {1e3 1e4 1e5 1e6 1e7} {1 1 1 1 1} {100 10 2 0.5 0.1}]
} 316228

test corner-highest {of two crossings the higher is taken, the sharper or the gentler one} {
    set freqs {1e3 1e4 1e5 1e6 1e7}
    list [format %.6g [static::corner $freqs {1 1 1 1 1} {4 0.5 2 0.25 0.1}]] \
        [format %.6g [static::corner $freqs {1 1 1 1 1} {2 0.25 4 0.5 0.1}]]
} {215443 464159}

test corner-above {flicker above white to the top of the spectrum fails} -body {
    static::corner {1e3 1e4 1e5} {1 1 1} {5 3 1.5}
} -returnCodes error -result {static: the flicker part stays above the white part up to 1e5 Hz}

test corner-below {flicker below white everywhere fails} -body {
    static::corner {1e3 1e4 1e5} {1 1 1} {0.5 0.3 0.1}
} -returnCodes error -result {static: the flicker part is below the white part from 1e3 Hz up, so there is no corner in the spectrum}

test corner-garbled {a garbled point or unequal lengths fail} {
    list [catch {static::corner {1e3 1e4} {1 1} {2 x}} garbled] $garbled \
        [catch {static::corner {1e3 1e4} {1 1} {2}} unequal] $unequal
} {1 {static: unreadable point '1e4 1 x'} 1 {static: 2 frequencies against 2 white and 1 flicker densities}}

# Error and bound

test error-both-orders {a transient 10 % above or below .noise is a 10 % error} {
    list [format %.2f [static::error_pct 100e-6 110e-6]] [format %.2f [static::error_pct 100e-6 90e-6]]
} {10.00 10.00}

test error-garbled {a zero or garbled RMS fails} {
    list [catch {static::error_pct 0 1e-4} zero] $zero [catch {static::error_pct 1e-4 uV} garbled] $garbled
} {1 {static: the .noise RMS '0' is not a positive number} 1 {static: the transient RMS 'uV' is not a positive number}}

test judge-inside {errors of 9.99 and 10 % pass} {
    list [static::judge 9.99] [static::judge 10]
} {{} {}}

test judge-past {an error of 10.01 % fails} -body {
    static::judge 10.01
} -returnCodes error -result {static: the transient RMS differs from the .noise RMS by 10.01 %, above the 10 % bound}

# Command options

set arguments {--header h.spice --schematic s.spice --cell ro_steal5 --step-ps 130 --dir out}

test options-good {every option given parses} {
    dict get [static::options $arguments] --step-ps
} 130

test options-unknown {an unknown option fails} -body {
    static::options [list {*}$arguments --seed 1]
} -returnCodes error -result {static: unknown option '--seed'}

test options-missing {a missing option fails} -body {
    static::options [lrange $arguments 0 end-2]
} -returnCodes error -result {static: missing option --dir}

test options-no-value {an option without its value fails} -body {
    static::options [lrange $arguments 0 end-1]
} -returnCodes error -result {static: option --dir needs a value}

test options-step {a step that is no positive number fails} -body {
    static::options [lreplace $arguments 7 7 13Ops]
} -returnCodes error -result {static: --step-ps '13Ops' is not a positive number of picoseconds}

# Inputs the static case cannot run on

test static-no-vc {a stage without the node vc fails before any run} -body {
    static::run [file join $work novc] $header [file join $cases novc.spice] plain 130e-12
} -returnCodes error -result {static: plain_stage has no node vc}

test static-no-cell {a cell the schematic lacks fails} -body {
    static::run [file join $work nocell] $header $schematic nocell 130e-12
} -returnCodes error -result "netlist: no subcircuit nocell in $schematic"

test static-no-header {a missing header fails} -body {
    static::run [file join $work noheader] [file join $work none.spice] $schematic ro_steal5 130e-12
} -returnCodes error -match glob -result {static: no file */none.spice}

test static-bad-step {a garbled step fails} -body {
    static::run [file join $work badstep] $header $schematic ro_steal5 130ps
} -returnCodes error -result {static: noise step '130ps' is not a positive time}

test static-port {a port with no connection fails} -body {
    static::connect [netlist::parse ".subckt odd in out bias vdd vss\n.ends"] odd {in a out b vdd c vss 0}
} -returnCodes error -result {static: no connection for port bias of odd}

# Trnoise convention on an R-C

# The sinc^4(pi f T) weight of linear interpolation between trnoise samples, as a share of the
# R-C's white noise power
proc interpolation_share {step corner} {
    set pi [expr {acos(-1)}]
    set df [expr {$corner / 100.0}]
    set sum 0.5
    for {set k 1} {$k * $df < 40.0 / $step} {incr k} {
        set f [expr {$k * $df}]
        set x [expr {$pi * $f * $step}]
        set sum [expr {$sum + (sin($x) / $x) ** 4 / (1 + ($f / $corner) ** 2)}]
    }
    return [expr {$sum * $df / ($pi * $corner / 2)}]
}

# A source of RMS amplitude A and step T has a one-sided density of 2 A^2 T, and the R-C passes
# 1/(4 R C) of it. The corner sits at a hundredth of 1/T, where interpolation takes 3 % of the
# power, and the expected figure includes that. The record is 625 / (pi fc) long for about 2 %
# statistical spread of the RMS (equivalent bandwidth pi fc), and the tolerance is three times that.
test trnoise-rc {a trnoise source through a noiseless R-C gives sqrt(2 A^2 T / (4 R C))} {
    set step 100e-12
    set amplitude 0.01
    set ohms 1000.0
    set corner 1e8
    set farads [expr {1.0 / (2 * acos(-1) * $ohms * $corner)}]
    set settle [expr {20 * $ohms * $farads}]
    set stop [expr {$settle + 625.0 / (acos(-1) * $corner)}]
    set deck [join [list "* trnoise through an R-C" "vnoise in 0 dc 0 trnoise($amplitude $step 0 0)" \
        "r1 in c $ohms noisy=0" "c1 c 0 $farads" ".save v(c)" ".option klu" ".tran $step $stop 0 $step" \
        ".control" "set num_threads=1" "run" "meas tran vrms rms v(c) from=$settle to=$stop" \
        "meas tran mean avg v(c) from=$settle to=$stop" "print vrms mean" ".endc" ".end"] \n]
    set figures [ngspice::run [file join $::work rc] $deck]
    set measured [expr {sqrt([dict get $figures vrms] ** 2 - [dict get $figures mean] ** 2)}]
    set expected [expr {sqrt(2 * $amplitude ** 2 * $step / (4 * $ohms * $farads) * [interpolation_share $step $corner])}]
    set ratio [expr {$measured / $expected}]
    puts [format "trnoise-rc: %.4g mV measured, %.4g mV expected, ratio %.4f" [expr {$measured * 1e3}] [expr {$expected * 1e3}] $ratio]
    expr {abs($ratio - 1) < 0.06 ? "agree" : "differ: ratio $ratio"}
} agree

# Static case

test static-tt {at tt and a 130 ps step the transient RMS is within 10 % of .noise} -body {
    set result [static::run [file join $work static] $header $schematic ro_steal5 130e-12]
    puts [format "static-tt: .noise %.4g uV, transient %.4g uV, error %.2f %%, flicker %.1f %% of the band, corner %.3g MHz" \
        [expr {[dict get $result noise_rms_v] * 1e6}] [expr {[dict get $result tran_rms_v] * 1e6}] \
        [dict get $result error_pct] [dict get $result flicker_pct] [expr {[dict get $result corner] / 1e6}]]
    static::judge [dict get $result error_pct]
    format passed
} -result passed

test static-fault-amplitude {with the 2 dropped from the amplitude the static case breaks its bound} -body {
    set copy [file join $work fault]
    file delete -force $copy
    file mkdir [file join $copy enaros]
    foreach part {ngspice netlist noise fixture static} {
        file copy [file join $root enaros $part.tcl] [file join $copy enaros]
    }
    exec patch -p1 -d $copy -i [file join $root tests faults amplitude_no2.patch]
    set driver [file join $copy run.tcl]
    set file [open $driver w]
    puts $file [join [list \
        {foreach part {ngspice netlist noise fixture static} { source [file join [file dirname [info script]] enaros $part.tcl] }} \
        {if {[catch {static::main $argv} message]} { puts stderr "noise-static: $message"; exit 1 }}] \n]
    close $file
    set status [catch {exec tclsh $driver --header $header --schematic $schematic --cell ro_steal5 \
        --step-ps 130 --dir [file join $copy run] 2>@1} output]
    puts "static-fault-amplitude: [lindex [split $output \n] 0]"
    list $status $output
} -match glob -result {1 {noise_error_pct = *above the 10 % bound*}}

cleanupTests
