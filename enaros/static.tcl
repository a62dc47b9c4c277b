# Static noise case: one stage held at its threshold, .noise against a trnoise transient

namespace eval static {
    variable limit_pct 10
    variable target_pct 1.0
    variable most_steps 400000
    variable load 5e-15
    variable samples_per_decade 40
}

# Band-pass edges for a noise step: two poles at 1/(20 T) on top, two at a tenth of that below.
# Trnoise interpolates linearly between its samples, so its density falls as sinc^4(pi f T),
# and two poles at 1/(20 T) keep that loss near 1 % of the band's power. The lower edge is not
# set from the flicker corner, which sits near 60 MHz at tt and leaves no room for a band above
# it, so the .noise figure leaves the flicker generators out instead.
proc static::band {step} {
    set upper [expr {1.0 / (20.0 * $step)}]
    return [list [expr {$upper / 10.0}] $upper]
}

# Integral over frequency, trapezoids in log frequency so a 1/f slope comes out exact
proc static::integrate {freqs values} {
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 2} {
        error "static: [llength $freqs] frequencies against [llength $values] densities"
    }
    set sum 0.0
    set previous {}
    foreach f $freqs s $values {
        if {![string is double -strict $f] || ![string is double -strict $s] || $f <= 0} {
            error "static: unreadable point '$f $s'"
        }
        if {$previous ne ""} {
            lassign $previous f0 s0
            if {$f <= $f0} {
                error "static: frequency $f does not rise from $f0"
            }
            set sum [expr {$sum + ($f0 * $s0 + $f * $s) / 2.0 * log($f / $f0)}]
        }
        set previous [list $f $s]
    }
    return $sum
}

# Effective bandwidth (integral of S)^2 / (integral of S^2). Over a record of length D the
# variance estimate of Gaussian noise then has a relative spread of 1 / sqrt(D B), so the
# RMS has half of that.
proc static::bandwidth {freqs density} {
    set squares {}
    foreach s $density {
        if {![string is double -strict $s]} {
            error "static: unreadable density '$s'"
        }
        lappend squares [expr {$s * $s}]
    }
    set power [static::integrate $freqs $density]
    set spread [static::integrate $freqs $squares]
    if {$power <= 0 || $spread <= 0} {
        error "static: the band holds no noise"
    }
    return [expr {$power * $power / $spread}]
}

# Noise steps for a relative RMS error target (a fraction), limited by count
proc static::steps {bandwidth step target} {
    variable most_steps
    foreach {name value} [list bandwidth $bandwidth step $step target $target] {
        if {![string is double -strict $value] || $value <= 0} {
            error "static: $name '$value' is not a positive number"
        }
    }
    set duration [expr {1.0 / (4.0 * $target * $target * $bandwidth)}]
    set count [expr {int(ceil($duration / $step))}]
    if {$count > $most_steps} {
        error "static: [format %.2g $bandwidth] Hz of band needs $count noise steps for a [format %.2g [expr {$target * 100}]] % RMS error, over the limit of $most_steps"
    }
    return $count
}

# The flicker corner: the highest frequency where the flicker part falls through the white
# part, interpolated in log frequency
proc static::corner {freqs white flicker} {
    if {[llength $freqs] != [llength $white] || [llength $freqs] != [llength $flicker] || [llength $freqs] < 2} {
        error "static: [llength $freqs] frequencies against [llength $white] white and [llength $flicker] flicker densities"
    }
    set ratios {}
    foreach f $freqs w $white s $flicker {
        if {![string is double -strict $f] || ![string is double -strict $w] || ![string is double -strict $s] || $f <= 0 || $w <= 0 || $s < 0} {
            error "static: unreadable point '$f $w $s'"
        }
        lappend ratios [expr {$s / $w}]
    }
    if {[lindex $ratios end] >= 1} {
        error "static: the flicker part stays above the white part up to [lindex $freqs end] Hz"
    }
    for {set k [expr {[llength $ratios] - 1}]} {$k > 0} {incr k -1} {
        set above [lindex $ratios $k-1]
        if {$above < 1} { continue }
        set below [lindex $ratios $k]
        set f0 [lindex $freqs $k-1]
        set f1 [lindex $freqs $k]
        if {$below <= 0} { return $f1 }
        set share [expr {log($above) / log($above / $below)}]
        return [expr {$f0 * pow($f1 / $f0, $share)}]
    }
    error "static: the flicker part is below the white part from [lindex $freqs 0] Hz up, so there is no corner in the spectrum"
}

# Absolute difference of the transient RMS over the .noise RMS, in percent
proc static::error_pct {noise tran} {
    foreach {name value} [list .noise $noise transient $tran] {
        if {![string is double -strict $value] || $value <= 0} {
            error "static: the $name RMS '$value' is not a positive number"
        }
    }
    return [expr {abs($tran - $noise) / $noise * 100.0}]
}

proc static::judge {error} {
    variable limit_pct
    if {$error > $limit_pct} {
        error [format "static: the transient RMS differs from the .noise RMS by %.2f %%, above the %s %% bound" $error $limit_pct]
    }
}

# Node of each port of a subcircuit, by port name
proc static::connect {circuit subckt nodes} {
    set words {}
    foreach port [netlist::ports $circuit $subckt] {
        if {![dict exists $nodes $port]} {
            error "static: no connection for port $port of $subckt"
        }
        lappend words [dict get $nodes $port]
    }
    return [join $words]
}

proc static::require_nodes {circuit subckt names} {
    set nodes [netlist::nodes $circuit $subckt]
    foreach name $names {
        if {$name ni $nodes} {
            error "static: $subckt has no node $name"
        }
    }
}

# Noiseless band-pass from nself to bp. The buffers keep each pole from loading the one
# before it and keep the filter off the stage's node.
proc static::filter {band} {
    lassign $band lower upper
    set ohms 1000.0
    set low [format %.6e [expr {1.0 / (2 * acos(-1) * $ohms * $lower)}]]
    set high [format %.6e [expr {1.0 / (2 * acos(-1) * $ohms * $upper)}]]
    return [list \
        "ebuf1 b1 0 nself 0 1" "chp1 b1 h1 $low" "rhp1 h1 0 $ohms noisy=0" \
        "ebuf2 b2 0 h1 0 1" "chp2 b2 h2 $low" "rhp2 h2 0 $ohms noisy=0" \
        "ebuf3 b3 0 h2 0 1" "rlp1 b3 l1 $ohms noisy=0" "clp1 l1 0 $high" \
        "ebuf4 b4 0 l1 0 1" "rlp2 b4 bp $ohms noisy=0" "clp2 bp 0 $high"]
}

# The stage with its input on its output. The stage's own gain then holds the node at its
# threshold through a low impedance, about 15 kOhm at tt, so neither the noise nor the trnoise
# source walks the operating point away, and both runs see the same small-signal node.
proc static::stage {header schematic stage bias} {
    variable load
    set circuit [netlist::read $schematic]
    set ports [static::connect $circuit $stage {in nself out nself vbp nvbp vbn nvbn vdd nvdd vss 0}]
    return [list ".include \"[file normalize $header]\"" ".include \"[file normalize $schematic]\"" \
        "vbp nvbp 0 dc [format %.7g [dict get $bias vbp]]" \
        "vbn nvbn 0 dc [format %.7g [dict get $bias vbn]]" \
        "xs $ports $stage" "vvc xs.vc 0 dc 0" "cload nself 0 $load"]
}

# Bias of the whole block with en low, and the threshold of a self-biased stage on it
proc static::bias {folder header schematic cell} {
    set circuit [netlist::read $schematic]
    set stage ${cell}_stage
    static::require_nodes $circuit $cell {vbp vbn}
    static::require_nodes $circuit $stage {vc}
    set block [static::connect $circuit $cell {en nen out nout vdd nvdd vss 0}]
    # The stage hangs on the block's bias nodes, which feed only gates, so one run gives both.
    set self [static::connect $circuit $stage {in nself out nself vbp xb.vbp vbn xb.vbn vdd nvdd vss 0}]
    set lines [list "* bias of $cell with en low" ".include \"[file normalize $header]\"" \
        ".include \"[file normalize $schematic]\"" "vsupply nvdd 0 dc {vdd}" "ven nen 0 dc 0" \
        "xb $block $cell" "xs $self $stage" "vvc xs.vc 0 dc 0" \
        ".save v(xb.vbp) v(xb.vbn) v(nvdd) v(nself)" ".option klu" \
        ".control" "set num_threads=1" "op" "let vbp = v(xb.vbp)" "let vbn = v(xb.vbn)" \
        "let supply = v(nvdd)" "let threshold = v(nself)" "print vbp vbn supply threshold" ".endc" ".end"]
    set figures [ngspice::run $folder [join $lines \n]]
    foreach name {vbp vbn supply threshold} {
        if {![dict exists $figures $name]} {
            error "static: the operating point in $folder printed no $name"
        }
    }
    return $figures
}

proc static::run {folder header schematic cell step} {
    variable target_pct
    variable samples_per_decade
    if {![string is double -strict $step] || $step <= 0} {
        error "static: noise step '$step' is not a positive time"
    }
    foreach path [list $header $schematic] {
        if {![file exists $path]} {
            error "static: no file $path"
        }
    }
    set stage ${cell}_stage
    file mkdir $folder

    # bias and threshold
    set bias [static::bias [file join $folder bias] $header $schematic $cell]
    set threshold [dict get $bias threshold]
    set supply [dict get $bias supply]

    # white current density and flicker corner at the threshold
    set terminals [dict create in $threshold vbp [dict get $bias vbp] vbn [dict get $bias vbn] vdd $supply]
    set measured [fixture::measure [file join $folder fixture] $header $schematic $stage $terminals $threshold {vc 0}]
    set density [dict get $measured density]
    lassign [noise::spectrum [noise::read_raw [file join $folder fixture noise.raw]]] freqs total flicker
    set corner [static::corner $freqs [noise::white $total $flicker] $flicker]
    set amplitude [noise::amplitude $density $step]
    set band [static::band $step]
    lassign $band lower upper

    # .noise through the band-pass
    set common [static::stage $header $schematic $stage $bias]
    set supply_line "vsupply nvdd 0 dc [format %.7g $supply]"
    # The noise analysis wants an input source with an AC value. The supply serves, and the
    # output noise does not depend on the choice.
    set lines [list "* static noise of $stage" {*}$common "$supply_line ac 1" {*}[static::filter $band]]
    # The noise plot is what this deck measures, and a .save line would drop it.
    lappend lines ".control" "set num_threads=1" "op" \
        "noise v(bp) vsupply dec $samples_per_decade [format %.4e [expr {$lower / 100}]] [format %.4e [expr {$upper * 100}]] 1" \
        "setplot noise1" "set filetype=ascii" "write noise.raw" "setplot noise2" "print onoise_total" ".endc" ".end"
    set figures [ngspice::run [file join $folder noise] [join $lines \n] SPARSE]
    if {![dict exists $figures onoise_total]} {
        error "static: the noise run printed no onoise_total"
    }
    lassign [noise::spectrum [noise::read_raw [file join $folder noise noise.raw]]] freqs total flicker
    set white [noise::white $total $flicker]
    set total_power [static::integrate $freqs $total]
    set white_power [static::integrate $freqs $white]
    set ngspice_total [dict get $figures onoise_total]
    if {abs(sqrt($total_power) - $ngspice_total) > 0.01 * $ngspice_total} {
        error [format "static: the integrated spectrum, %.4g V, disagrees with ngspice's total, %.4g V" \
            [expr {sqrt($total_power)}] $ngspice_total]
    }

    # The trnoise source carries the white floor alone, so the .noise figure drops the flicker
    # generators too. The total with them is kept for the report.
    set noise_rms [expr {sqrt($white_power)}]
    set flicker_pct [expr {100.0 * (1 - $white_power / $total_power)}]

    # Record length from the white spectrum's effective bandwidth for the target RMS error.
    # Settling is twenty time constants of the lower edge.
    set bandwidth [static::bandwidth $freqs $white]
    set steps [static::steps $bandwidth $step [expr {$target_pct / 100.0}]]
    set settle [expr {20.0 / (2 * acos(-1) * $lower)}]
    set stop [expr {$settle + $steps * $step}]

    # Transient with the trnoise source on the output. Trnoise does not repeat in this ngspice
    # whatever the seed, so its RMS is one draw with about the target spread.
    set lines [list "* static trnoise of $stage" {*}$common $supply_line \
        "inoise 0 nself dc 0 trnoise([format %.6e $amplitude] [format %.6e $step] 0 0)" \
        {*}[static::filter $band] ".save v(bp)" ".option klu" \
        ".tran [format %.6e $step] [format %.6e $stop] 0 [format %.6e $step]" \
        ".control" "set num_threads=1" "run" \
        "meas tran vrms rms v(bp) from=[format %.6e $settle] to=[format %.6e $stop]" \
        "meas tran mean avg v(bp) from=[format %.6e $settle] to=[format %.6e $stop]" \
        "print vrms mean" ".endc" ".end"]
    set figures [ngspice::run [file join $folder tran] [join $lines \n]]
    foreach name {vrms mean} {
        if {![dict exists $figures $name]} {
            error "static: the transient printed no $name"
        }
    }
    set tran_rms [expr {sqrt(max(0.0, [dict get $figures vrms] ** 2 - [dict get $figures mean] ** 2))}]

    return [dict create noise_rms_v $noise_rms tran_rms_v $tran_rms \
        error_pct [static::error_pct $noise_rms $tran_rms] total_rms_v [expr {sqrt($total_power)}] \
        flicker_pct $flicker_pct density $density floor [list [dict get $measured from] [dict get $measured to]] \
        corner $corner amplitude $amplitude step $step band $band bandwidth $bandwidth steps $steps \
        statistical_pct $target_pct threshold $threshold vbp [dict get $bias vbp] vbn [dict get $bias vbn] \
        supply $supply]
}

proc static::options {argv} {
    set names {--header --schematic --cell --step-ps --dir}
    set options [dict create]
    foreach {name value} $argv {
        if {$name ni $names} {
            error "static: unknown option '$name'"
        }
        if {$value eq ""} {
            error "static: option $name needs a value"
        }
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            error "static: missing option $name"
        }
    }
    set picoseconds [dict get $options --step-ps]
    if {![string is double -strict $picoseconds] || $picoseconds <= 0} {
        error "static: --step-ps '$picoseconds' is not a positive number of picoseconds"
    }
    return $options
}

# Prints the error and a few plain lines, and raises an error when the bound is broken
proc static::main {argv} {
    set options [static::options $argv]
    set step [expr {[dict get $options --step-ps] * 1e-12}]
    set result [static::run [dict get $options --dir] [dict get $options --header] \
        [dict get $options --schematic] [dict get $options --cell] $step]
    dict with result {}
    lassign $band lower upper
    puts [format "noise_error_pct = %.2f" $error_pct]
    puts [format "noise-static: threshold %.4f V, vbp %.4f V, vbn %.4f V" $threshold $vbp $vbn]
    puts [format "noise-static: white current density %.3e A2/Hz, flicker corner %.3g MHz" $density [expr {$corner / 1e6}]]
    puts [format "noise-static: trnoise %.4g nA at a %.0f ps step, band %.4g to %.4g MHz with two poles each side" \
        [expr {$amplitude * 1e9}] [expr {$step * 1e12}] [expr {$lower / 1e6}] [expr {$upper / 1e6}]]
    puts [format "noise-static: .noise %.4g uV white, %.4g uV with flicker, which is %.1f %% of the band's power" \
        [expr {$noise_rms_v * 1e6}] [expr {$total_rms_v * 1e6}] $flicker_pct]
    puts [format "noise-static: transient %.4g uV over %d steps, about %.1f %% statistical error" \
        [expr {$tran_rms_v * 1e6}] $steps $statistical_pct]
    puts "noise-static: trnoise does not repeat from run to run, so the transient figure is one draw"
    static::judge $error_pct
    return 0
}
