# Pin directions and uses of a LEF macro, against the block's port table

namespace eval lef {
    variable directions {input output inout feedthru}
    variable uses {signal power ground analog clock}
}

# --pin NAME:DIRECTION[:USE], once for each port; a port with no use is a signal
proc lef::options {argv} {
    variable directions
    variable uses
    if {[llength $argv] % 2} {
        error "lef: options come in pairs: $argv"
    }
    set options [dict create lef "" ports {}]
    foreach {name value} $argv {
        switch -- $name {
            --lef { dict set options lef $value }
            --pin {
                set fields [split $value :]
                lassign $fields port direction use
                if {[llength $fields] ni {2 3} || $port eq "" || $direction ni $directions
                        || ([llength $fields] == 3 && $use ni $uses)} {
                    error "lef: --pin wants NAME:DIRECTION\[:USE\] with a direction of\
                        [join $directions {, }] and a use of [join $uses {, }], not '$value'"
                }
                if {[dict exists $options ports $port]} {
                    error "lef: --pin names $port twice"
                }
                if {$use eq ""} { set use signal }
                dict set options ports $port [list $direction $use]
            }
            default { error "lef: unknown option $name" }
        }
    }
    if {[dict get $options lef] eq ""} {
        error "lef: --lef is missing"
    }
    if {![dict size [dict get $options ports]]} {
        error "lef: no --pin"
    }
    return $options
}

# The pins of the file's one macro: name -> direction and use as written, "" where a pin has none
proc lef::pins {path} {
    if {[catch {ngspice::slurp $path} text]} {
        error "lef: can't read $path"
    }
    set lines [split $text \n]

    set macro ""
    set macros 0
    set pin ""
    set in_port 0
    set pins {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set text [string trim [regsub {#.*} $line ""]]
        if {$text eq ""} { continue }
        if {[catch {llength $text} count]} {
            error "lef: $where can't be read: $line"
        }
        set words [string map {";" " ; "} $text]
        set keyword [string toupper [lindex $words 0]]

        # outside a pin only the macro's start and the pins' starts matter
        if {$pin eq ""} {
            switch -- $keyword {
                MACRO {
                    if {[llength $words] != 2} {
                        error "lef: $where is not a MACRO line: $line"
                    }
                    set macro [lindex $words 1]
                    incr macros
                }
                PIN {
                    if {$macro eq "" || [llength $words] != 2} {
                        error "lef: $where is a PIN line outside a macro or without a name: $line"
                    }
                    set pin [lindex $words 1]
                    if {[dict exists $pins $pin]} {
                        error "lef: $where opens the pin $pin a second time"
                    }
                    dict set pins $pin [dict create direction "" use "" line $number]
                }
            }
            continue
        }

        if {$in_port} {
            switch -- $keyword {
                LAYER - RECT - POLYGON - VIA - CLASS - WIDTH {
                    if {[lindex $words end] ne ";"} {
                        error "lef: $where has no closing ';': $line"
                    }
                }
                END {
                    if {[llength $words] != 1} {
                        error "lef: $where closes a port with a name: $line"
                    }
                    set in_port 0
                }
                default { error "lef: $where is not a port statement: $line" }
            }
            continue
        }

        switch -- $keyword {
            DIRECTION - USE {
                if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                    error "lef: $where is not a $keyword statement: $line"
                }
                set field [string tolower $keyword]
                if {[dict get $pins $pin $field] ne ""} {
                    error "lef: $where gives the pin $pin a second $keyword"
                }
                dict set pins $pin $field [string tolower [lindex $words 1]]
            }
            SHAPE - TAPERRULE - MUSTJOIN - NETEXPR - SUPPLYSENSITIVITY - GROUNDSENSITIVITY -
            ANTENNAGATEAREA - ANTENNADIFFAREA - ANTENNAPARTIALMETALAREA -
            ANTENNAPARTIALMETALSIDEAREA - ANTENNAPARTIALCUTAREA - ANTENNAMODEL -
            ANTENNAMAXAREACAR - ANTENNAMAXSIDEAREACAR - ANTENNAMAXCUTCAR {
                if {[lindex $words end] ne ";"} {
                    error "lef: $where has no closing ';': $line"
                }
            }
            PORT {
                if {[llength $words] != 1} {
                    error "lef: $where is not a PORT line: $line"
                }
                set in_port 1
            }
            END {
                if {[llength $words] != 2 || [lindex $words 1] ne $pin} {
                    error "lef: $where does not close the pin $pin: $line"
                }
                set pin ""
            }
            default { error "lef: $where is not a pin statement: $line" }
        }
    }
    if {$pin ne ""} {
        error "lef: $path ends inside the pin $pin"
    }
    if {$macros != 1} {
        error "lef: $path holds $macros macros, not one"
    }
    return $pins
}

# Misses of the pins against the ports, one line each
proc lef::misses {pins ports} {
    set misses {}
    dict for {port wanted} $ports {
        lassign $wanted direction use
        if {![dict exists $pins $port]} {
            lappend misses "$port: no such pin"
            continue
        }
        set found [dict get $pins $port]
        set found_direction [dict get $found direction]
        if {$found_direction eq ""} {
            lappend misses "$port: no DIRECTION, want [string toupper $direction]"
        } elseif {$found_direction ne $direction} {
            lappend misses "$port: DIRECTION [string toupper $found_direction], want [string toupper $direction]"
        }

        # a pin without USE is a signal pin to a LEF reader
        set found_use [dict get $found use]
        if {$found_use eq "" && $use ne "signal"} {
            lappend misses "$port: no USE, want [string toupper $use]"
        } elseif {$found_use ne "" && $found_use ne $use} {
            lappend misses "$port: USE [string toupper $found_use], want [string toupper $use]"
        }
    }
    dict for {pin found} $pins {
        if {![dict exists $ports $pin]} {
            lappend misses "$pin: a pin that the block has no port for"
        }
    }
    return $misses
}

proc lef::main {argv} {
    set options [lef::options $argv]
    set pins [lef::pins [dict get $options lef]]
    set ports [dict get $options ports]
    set width [tcl::mathfunc::max 4 {*}[lmap name [dict keys [dict merge $ports $pins]] {string length $name}]]
    puts [format "%-*s %-10s %-10s %-10s %-10s" $width pin direction want use want]
    dict for {port wanted} $ports {
        lassign $wanted direction use
        set found_direction -
        set found_use -
        if {[dict exists $pins $port]} {
            set found_direction [dict get $pins $port direction]
            set found_use [dict get $pins $port use]
        }
        puts [format "%-*s %-10s %-10s %-10s %-10s" $width $port \
            [expr {$found_direction eq "" ? "none" : $found_direction}] $direction \
            [expr {$found_use eq "" ? "none" : $found_use}] $use]
    }
    set misses [lef::misses $pins $ports]
    if {[llength $misses]} {
        puts ""
        puts [join $misses \n]
        return 1
    }
    return 0
}
