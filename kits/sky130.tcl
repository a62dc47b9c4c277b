# SKY130 1.8 V devices
dict set kit name sky130
dict set kit pdk sky130A
dict set kit nmos sky130_fd_pr__nfet_01v8
dict set kit pmos sky130_fd_pr__pfet_01v8
dict set kit resistor sky130_fd_pr__res_xhigh_po_0p35
dict set kit resistor_width 0.35
dict set kit sheet_ohm 2000
dict set kit vdd 1.8
dict set kit vdd_range {1.62 1.98}
dict set kit temp_range {-40 125}

# W and L are written in um with no suffix; the kit's subcircuits take microns
dict set kit unit ""
dict set kit grid 0.005
dict set kit w_min 0.42
dict set kit l_min 0.15

# model library sections for each process corner; signoff supplies its own
dict set kit library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
dict set kit sections {tt tt ss ss ff ff sf sf fs fs}

# Model lines for a corner {process tt res typ cap typ}. The kit pairs its passive
# corners with typical devices only, so they are swapped into the process section.
proc kit_models {corner} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    if {$process ni {tt ss ff sf fs}} {
        error "sky130: no process corner '$process'"
    }
    if {$res eq "typ" && $cap eq "typ"} {
        return [list ".lib \"$library\" $process"]
    }
    if {$res ni {low high} || $cap ni {low high}} {
        error "sky130: res and cap move together, each low or high, not '$res' and '$cap'"
    }
    set file [open $library]
    set text [read $file]
    close $file
    set start [string first "\n.lib $process\n" $text]
    set end [string first "\n.endl $process" $text $start]
    if {$start < 0 || $end < 0} {
        error "sky130: no section $process in $library"
    }
    set body [string range $text $start $end]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set path [string map [list res_nom res_$res cap_nom cap_$cap \
                res_typical__cap_typical res_${res}__cap_$cap] $path]
            lappend lines ".include \"[file join [file dirname $library] $path]\""
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    return $lines
}
