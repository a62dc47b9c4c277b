package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros netlist.tcl]
source [file join $root enaros ngspice.tcl]
source [file join $root enaros render.tcl]
source [file join $root benches startup.tcl]
set cases [file join $root tests cases styles]
set work [file join $root build tests styles]
file mkdir $work

set blocks {
    inverter blocks/ro_inv5/sizes.sky130.tcl
    starved  blocks/ro_starved5/sizes.sky130.tcl
    stealing blocks/ro_steal5/sizes.sky130.tcl
}

proc render_to {style sizes kit} {
    set path [file join $::work $style.$kit.spice]
    render::main [list --kit $kit --style $style --sizes [file join $::root $sizes] --out $path]
    return $path
}

# Render of each style
foreach {style sizes} $blocks {
    test render-$style "the $style style renders on sky130 as ro_steal5 with ring1 to ring5" {
        set circuit [netlist::read [render_to $style $sizes sky130]]
        set nodes [netlist::nodes $circuit ro_steal5]
        list [netlist::ports $circuit ro_steal5] \
            [lmap k {1 2 3 4 5} {expr {"ring$k" in $nodes}}] \
            [expr {"en" in [netlist::ports $circuit ro_steal5_stage_en]}]
    } {{en out vdd vss} {1 1 1 1 1} 1}

    test no-multiplier-$style "the $style style puts no m= on any element" {
        regexp -nocase {\sm\s*=} [ngspice::slurp [render_to $style $sizes sky130]]
    } 0

    test nokit-$style "the $style style refuses a kit that has no kit file" -body {
        render_to $style $sizes nokit
    } -returnCodes error -result "render: no kit file for 'nokit'"

    test grid-$style "the $style style searches two to four free sizes on a few hundred points" {
        namespace eval ::render::probe {}
        render::style $style
        set names [dict keys [set ${style}::grid]]
        list [expr {$names eq [set ${style}::free]}] [expr {[llength $names] >= 2 && [llength $names] <= 4}] \
            [expr {[llength [shared::grid $style]] <= 300}]
    } {1 1 1}
}

# Sizes files that must be refused
test sizes-missing {a sizes file without a free size is refused} -body {
    render::text sky130 inverter [file join $cases inverter_missing.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: *inverter_missing.sizes.tcl: sizes: style inverter needs the free size w_p"

test sizes-unknown {a sizes file with a size the style lacks is refused} -body {
    render::text sky130 inverter [file join $cases inverter_unknown.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: *inverter_unknown.sizes.tcl: sizes: style inverter has no size w_starve"

test sizes-garbled {a size that is not a number is refused} -body {
    render::text sky130 starved [file join $cases starved_garbled.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: *starved_garbled.sizes.tcl: sizes: w_starve = '1.2u' is not a positive number"

test sizes-unset {a sizes file that sets no sizes is refused} -body {
    render::text sky130 starved [file join $cases starved_unset.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: *starved_unset.sizes.tcl sets no sizes*"

test sizes-no-file {a missing sizes file is refused} -body {
    render::text sky130 starved [file join $cases none.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: no sizes file *none.sizes.tcl"

test style-unknown {a style with no style file is refused} -body {
    render::text sky130 crossed [file join $root blocks ro_inv5 sizes.sky130.tcl] ro_steal5
} -returnCodes error -result "render: no style 'crossed'"

test sizes-rule-override {a sizes file may set a ruled size, and the rule fills the rest} {
    render::style starved
    set merged [shared::sizes starved {w_starve 1 l_starve 0.5 w_main_n 0.42 r_length 50}]
    list [dict get $merged r_length] [dict get $merged l_bias]
} {50 1.5}

# Device sizes against the kit
test size-under-minimum {a channel under the kit's least length is refused} -body {
    render::text sky130 inverter [file join $cases inverter_short.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: *inverter_short.sizes.tcl: l_ring = 0.05 um is under the kit's least length 0.15 um"

test size-off-grid {a width off the kit's grid is refused} -body {
    render::text sky130 inverter [file join $cases inverter_offgrid.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: *inverter_offgrid.sizes.tcl: xmp in ro_steal5_stage has w=0.4213 um, off the kit's 0.005 um grid"

test size-snapped-to-nothing {a ratio that snaps a derived width to zero is refused} -body {
    render::text sky130 starved [file join $cases starved_zero.sizes.tcl] ro_steal5
} -returnCodes error -match glob -result "render: *starved_zero.sizes.tcl: xmps in ro_steal5_stage has w=0.0 um, under the kit's 0.42 um"

test departures-listed {a ruled size set apart from its rule is named in the netlist's second line} {
    lindex [split [render::text sky130 inverter [file join $cases inverter_buffer.sizes.tcl] ro_steal5] \n] 1
} "* Sizes set apart from the style's rules: w_buf2_p 0.84 (rule 1.68)"

test departures-none {a block on its style's rules has no such line} {
    string match "*apart from*" [render::text sky130 stealing [file join $root blocks ro_steal5 sizes.sky130.tcl] ro_steal5]
} 0

# The buffer's first inverter copies the main inverter, and stage 1 is the NAND on en
proc devices_of {circuit subckt} {
    set found {}
    foreach instance [netlist::instances $circuit $subckt] {
        lassign $instance name nodes model parameters
        if {![string match *fet* $model]} { continue }
        dict set found $name [list $model [dict get $parameters w] [dict get $parameters l]]
    }
    return $found
}

foreach {style sizes pairs} {
    inverter blocks/ro_inv5/sizes.sky130.tcl    {xmo1p xmp xmo1n xmn}
    starved  blocks/ro_starved5/sizes.sky130.tcl {xmo1p xmp xmo1n xmn xmos1 xmps xmos2 xmns}
    stealing blocks/ro_steal5/sizes.sky130.tcl  {xmo1p xmp xmo1n xmn xmos1 xmps xmos2 xmns}
} {
    test buffer-copy-$style "the $style style's buffer starts with a copy of its main inverter" {
        set circuit [netlist::read [render_to $style $sizes sky130]]
        set cell [devices_of $circuit ro_steal5]
        set stage [devices_of $circuit ro_steal5_stage]
        set differ {}
        foreach {buffer main} $pairs {
            if {[dict get $cell $buffer] ne [dict get $stage $main]} { lappend differ $buffer }
        }
        set differ
    } {}

    test enable-stage-$style "the $style style's stage 1 is the NAND, fed by ring5 and en" {
        set circuit [netlist::read [render_to $style $sizes sky130]]
        set first [lsearch -inline -index 0 [netlist::instances $circuit ro_steal5] xstage1]
        set nand [devices_of $circuit ro_steal5_stage_en]
        list [lrange [lindex $first 1] 0 2] [lindex $first 2] [dict exists $nand xmpe] [dict exists $nand xmne]
    } {{ring5 en ring1} ro_steal5_stage_en 1 1}
}

# Disabled state at tt: with en low every stage node sits within 5 % of vdd of a rail
source [file join $root kits sky130.tcl]
foreach {style sizes} $blocks {
    test disabled-$style "the $style style rests with every node at a rail when disabled at tt" {
        set netlist [render_to $style $sizes sky130]
        set probes [startup::probes_of $netlist ro_steal5 {vbn vbp}]
        set lines [list "* disabled state of the $style style"]
        lappend lines {*}[ngspice::header [kit_models {process tt}] {temp 27 vdd 1.8} $netlist]
        lappend lines "xdut en out vdd 0 ro_steal5" "vdd vdd 0 {vdd}" "ven en 0 0" "cload out 0 20f" \
            ".option klu" ".control" "op" "let supply = v(vdd)" "let half = supply / 2"
        lappend lines {*}[split [startup::worst $probes op] \n]
        lappend lines "let off_level_pct = 100 * worst / supply" "let probes = [llength $probes]" \
            "print off_level_pct probes" ".endc" ".end"
        set figures [ngspice::run [file join $::work disabled_$style] [join $lines \n]]
        list [expr {[dict get $figures off_level_pct] < 5.0}] [expr {[dict get $figures probes] >= 8}]
    } {1 1}
}

cleanupTests
