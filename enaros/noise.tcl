# Noise densities: the trnoise amplitude, the noise step, and the white floor of a .noise run

namespace eval noise {}

# A trnoise source with RMS amplitude A and time step T has a one-sided density of
# 2 A^2 T at low frequency, so a density S (A2/Hz) needs A = sqrt(S / (2 T)).
proc noise::amplitude {density step} {
    if {![string is double -strict $density] || $density <= 0} {
        error "noise: density '$density' is not a positive number"
    }
    if {![string is double -strict $step] || $step <= 0} {
        error "noise: step '$step' is not a positive time"
    }
    return [expr {sqrt($density / (2.0 * $step))}]
}

# The noise step: at most a twentieth of the shortest 10 to 90 % edge, in whole picoseconds.
# The jitter bench's charged runs take a fiftieth as their step cap.
proc noise::step {edges {parts 20}} {
    if {[llength $edges] == 0} {
        error "noise: no edge times to set the step from"
    }
    foreach edge $edges {
        if {![string is double -strict $edge] || $edge <= 0} {
            error "noise: edge time '$edge' is not a positive time"
        }
    }
    set shortest [tcl::mathfunc::min {*}$edges]
    set picoseconds [expr {int(floor($shortest / double($parts) * 1e12 + 1e-6))}]
    if {$picoseconds < 1} {
        error "noise: the shortest edge, [format %.3g $shortest] s, leaves no whole picosecond in a ${parts}th of it"
    }
    return [expr {$picoseconds * 1e-12}]
}

# Vectors of an ASCII raw file that ngspice wrote with 'write' (set filetype=ascii), as a dict
proc noise::read_raw {path} {
    if {![file exists $path]} {
        error "noise: no raw file $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set names {}
    set count -1
    set points -1
    set row 0
    while {$row < [llength $lines]} {
        set line [lindex $lines $row]
        incr row
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} { continue }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} { continue }
        if {[string match Flags:* $line] && ![string match *real* $line]} {
            error "noise: $path holds complex values, not a density"
        }
        if {$line eq "Variables:"} {
            for {set k 0} {$k < $count} {incr k} {
                set fields [lindex $lines $row]
                incr row
                if {[llength $fields] < 2 || [lindex $fields 0] ne $k} {
                    error "noise: unreadable variable line '$fields' in $path"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {$line eq "Values:"} { break }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        error "noise: $path has no variables or points"
    }
    set values [concat {*}[lrange $lines $row end]]
    if {[llength $values] != $points * ($count + 1)} {
        error "noise: $path holds [llength $values] numbers, not $points points of $count vectors"
    }
    set vectors [dict create]
    foreach name $names { dict set vectors $name {} }
    for {set p 0} {$p < $points} {incr p} {
        set base [expr {$p * ($count + 1)}]
        if {[lindex $values $base] != $p} {
            error "noise: point $p of $path is out of order"
        }
        for {set k 0} {$k < $count} {incr k} {
            set value [lindex $values [expr {$base + 1 + $k}]]
            if {![string is double -strict $value]} {
                error "noise: unreadable value '$value' in $path"
            }
            dict lappend vectors [lindex $names $k] $value
        }
    }
    return $vectors
}

# Frequencies, the total output density (V2/Hz) and the flicker part: the sum of every
# device's 1overf generator, which ngspice lists when .noise is given a summary count
proc noise::spectrum {vectors} {
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $vectors $name]} {
            error "noise: the noise plot has no vector $name"
        }
    }
    set freqs [dict get $vectors frequency]
    set total {}
    foreach value [dict get $vectors onoise_spectrum] {
        lappend total [expr {$value * $value}]
    }
    set flicker [lrepeat [llength $freqs] 0.0]
    set generators 0
    dict for {name values} $vectors {
        if {![string match onoise.*.1overf $name]} { continue }
        incr generators
        set summed {}
        foreach old $flicker value $values {
            lappend summed [expr {$old + $value * $value}]
        }
        set flicker $summed
    }
    if {$generators == 0} {
        error "noise: the noise plot lists no flicker generator (run .noise with a summary count)"
    }
    return [list $freqs $total $flicker]
}

# The white density: the total less its flicker part
proc noise::white {total flicker} {
    set white {}
    foreach all $total slow $flicker {
        lappend white [expr {$all - $slow}]
    }
    return $white
}

# The white floor: the mean density over the lowest decade in which the density stays within
# spread (1.05, 5 %) of its least value. Returns {density from to}.
proc noise::floor {freqs density {spread 1.05}} {
    if {[llength $freqs] != [llength $density] || [llength $freqs] < 2} {
        error "noise: [llength $freqs] frequencies against [llength $density] densities"
    }
    foreach f $freqs s $density {
        if {![string is double -strict $f] || ![string is double -strict $s] || $f <= 0} {
            error "noise: unreadable point '$f $s'"
        }
    }
    set count [llength $freqs]
    for {set first 0} {$first < $count} {incr first} {
        set start [lindex $freqs $first]
        set values {}
        set last -1
        for {set k $first} {$k < $count} {incr k} {
            set f [lindex $freqs $k]
            if {$f > $start * 10.0 * (1 + 1e-9)} { break }
            lappend values [lindex $density $k]
            set last $k
        }
        if {[lindex $freqs $last] < $start * 10.0 * (1 - 1e-9)} {
            break
        }
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        if {$least > 0 && $most <= $least * $spread} {
            set sum 0.0
            foreach value $values { set sum [expr {$sum + $value}] }
            return [list [expr {$sum / [llength $values]}] $start [lindex $freqs $last]]
        }
    }
    error "noise: the density is flat within [format %.0f [expr {($spread - 1) * 100}]] % over no decade from [lindex $freqs 0] to [lindex $freqs end] Hz"
}

# Mean of densities under positive weights
proc noise::weighted_mean {densities weights} {
    if {[llength $densities] != [llength $weights] || [llength $densities] == 0} {
        error "noise: [llength $densities] densities against [llength $weights] weights"
    }
    set sum 0.0
    set total 0.0
    foreach density $densities weight $weights {
        if {![string is double -strict $weight] || $weight <= 0} {
            error "noise: weight '$weight' is not a positive number"
        }
        set sum [expr {$sum + $density * $weight}]
        set total [expr {$total + $weight}]
    }
    return [expr {$sum / $total}]
}
