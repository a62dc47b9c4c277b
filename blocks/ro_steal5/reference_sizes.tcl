# The hand-sized reference's sizes file: the Design 2 delay cell of A Ring Oscillator Based
# Truly Random Number Generator (Section 3.3.2, Table 3.3) on ro_steal5's stealing template,
# by the rule of doc/reference.md. Prints the sizes file.
#
#   tclsh blocks/ro_steal5/reference_sizes.tcl --s S [--r_length R --l_bias L --w_bias_n W --w_bias_p W]
#
# Only the common width factor s and the bias are free.

namespace eval reference {
    # Kit grid and least sizes (SKY130 1.8 V devices), and the thesis's minimum length to ours
    variable grid 0.005
    variable w_min 0.42
    variable l_min 0.15
    variable scale [expr {0.15 / 0.12}]

    # Table 3.3, W and L in um. M4A starves the first control inverter's pull-up.
    variable thesis {
        M1  {main inverter PMOS}                    50    0.6
        M2  {main inverter NMOS}                    4.96  0.6
        M3  {stealing transistor}                   7.48  0.6
        M4A {first control inverter, starving PMOS} 10    0.12
        M4  {first control inverter PMOS}           3.84  0.12
        M5  {first control inverter NMOS}           1.44  0.12
        M6  {second control inverter PMOS}          1.28  0.12
        M7  {second control inverter NMOS}          0.48  0.12
        M8  {third control inverter PMOS}           3.84  0.12
        M9  {third control inverter NMOS}           1.44  0.12
        M10 {PMOS transmission gate}                4     0.12
        M11 {NMOS transmission gate}                1     0.12
        M12 {gate inverter PMOS}                    1.28  0.12
        M13 {gate inverter NMOS}                    0.48  0.12
    }

    # ro_steal5's hand sizes at commit 60c2aad (blocks/ro_steal5/sizes.sky130.tcl), for the
    # devices of the template that the thesis lacks. Copied here so that the search's sizes,
    # when they land in that file, do not move the reference.
    variable hand {
        l_min 0.15  l_starve 0.5  w_starve 4.4  p_ratio 1.5  w_main_n 1.25  w_main_p 2.5
        w_switch 0.42  steal_ratio 0.3  ctl_ratio 1.5  w_ctl_p 1.0  w_logic_n 0.42
        w_logic_p 0.42  w_detect_p 2.0  w_detect_n 0.42  l_detect_n 2.0  l_release 0.5
        r_length 39  l_bias 1.5  w_bias_n 3.0  w_bias_p 7.5  w_buf2_n 0.42  w_buf2_p 0.84
        w_buf3_n 0.84  w_buf3_p 1.68
    }

    # Where each template size comes from: the thesis devices that it serves (their W/L kept
    # at the template's length), or hand. A width that serves several thesis devices takes the
    # widest of them, so that no device is weaker than the thesis drew it; the window's
    # pull-down xmpd shares w_logic_n and so takes M5's width. M6 to M9, the second and third
    # control inverters, have no place in the template.
    variable widths {
        w_main_p   {M1}         l_min
        w_main_n   {M2}         l_min
        w_switch   {M3}         l_min
        w_ctl_p    {M4}         l_min
        w_logic_n  {M5 M11 M13} l_min
        w_logic_p  {M10 M12}    l_min
        w_starve   {}           {}
        w_starve_p {}           {}
        w_limit    {}           {}
        w_ctl_starve {M4A}      l_starve
        w_detect_p {}           {}
        w_detect_n {}           {}
        w_buf2_n   {}           {}
        w_buf2_p   {}           {}
        w_buf3_n   {}           {}
        w_buf3_p   {}           {}
    }
    variable free {r_length l_bias w_bias_n w_bias_p}
}

# A device's width at s = 1: the thesis's W/L at the template's length, or the hand width
proc reference::base {name devices length} {
    variable thesis
    variable hand
    variable scale
    if {![llength $devices]} {
        switch -- $name {
            w_starve_p { return [expr {[dict get $hand p_ratio] * [dict get $hand w_starve]}] }
            w_limit { return [expr {[dict get $hand steal_ratio] * [dict get $hand w_starve]}] }
            default { return [dict get $hand $name] }
        }
    }
    set widest 0
    foreach device $devices {
        set index [lsearch -exact $thesis $device]
        if {$index < 0 || $index % 4} { error "reference: no thesis device $device" }
        lassign [lrange $thesis [expr {$index + 2}] [expr {$index + 3}]] w l
        # both W and L scale by 0.15 / 0.12, then W/L is held at the template's length
        set target [expr {$w * $scale * [dict get $hand $length] / ($l * $scale)}]
        set widest [expr {max($widest, $target)}]
    }
    return $widest
}

# s times a base width, rounded up to the grid and at least the kit's least width
proc reference::scaled {base s} {
    variable grid
    variable w_min
    set steps [expr {int(ceil($s * $base / $grid - 1e-6))}]
    return [expr {max($w_min, $steps * $grid)}]
}

proc reference::main {argv} {
    variable hand
    variable widths
    variable free
    if {[llength $argv] % 2} { error "options come in pairs: $argv" }
    set options [dict create --s ""]
    foreach name $free { dict set options --$name [dict get $hand $name] }
    foreach {name value} $argv {
        if {![dict exists $options $name]} { error "unknown option $name" }
        dict set options $name $value
    }
    dict for {name value} $options {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name = '$value' is not a positive number"
        }
    }
    set s [dict get $options --s]
    if {abs($s * 4 - round($s * 4)) > 1e-9} {
        error "--s $s is not on the grid of quarters"
    }
    set device {}
    set source {}
    foreach {name devices length} $widths {
        dict set device $name [reference::scaled [reference::base $name $devices $length] $s]
        dict set source $name [expr {[llength $devices] ? "[join $devices {, }] at $length" : "hand"}]
    }
    # The style sets three widths as ratios of w_starve; the ratios are written so that the
    # style's rounding gives each device its width
    set w_starve [dict get $device w_starve]
    set sizes [dict create l_min 0.15 l_starve [dict get $hand l_starve] \
        l_detect_n [dict get $hand l_detect_n] l_release [dict get $hand l_release]]
    foreach {name width} {p_ratio w_starve_p steal_ratio w_limit ctl_ratio w_ctl_starve} {
        dict set sizes $name [format %.6f [expr {[dict get $device $width] / $w_starve}]]
        dict set source $name "[format %.3f [dict get $device $width]] um over w_starve, [dict get $source $width]"
    }
    foreach name [dict keys $device] {
        if {$name ni {w_starve_p w_limit w_ctl_starve}} {
            dict set sizes $name [format %.3f [dict get $device $name]]
        }
    }
    foreach name $free { dict set sizes $name [dict get $options --$name] }
    foreach name {l_min l_starve l_detect_n l_release} { dict set source $name hand }
    foreach name $free { dict set source $name "bias, free" }

    set command "tclsh blocks/ro_steal5/reference_sizes.tcl"
    dict for {name value} $options { append command " $name $value" }
    puts "# Generated by $command; do not edit"
    puts "# The hand-sized reference: Table 3.3 of the reference thesis on ro_steal5's template"
    puts "# (doc/reference.md). Each size names the thesis devices it comes from, at the template's"
    puts "# length, or hand for ro_steal5's hand size at commit 60c2aad; every width is s = $s times it."
    puts "#"
    foreach name [lsort [dict keys $sizes]] {
        puts [format "#   %-12s %s" $name [dict get $source $name]]
    }
    puts "set sizes {"
    foreach name [lsort [dict keys $sizes]] {
        puts [format "    %-12s %s" $name [dict get $sizes $name]]
    }
    puts "}"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reference::main $argv} message]} {
        puts stderr "reference_sizes: $message"
        exit 1
    }
}
