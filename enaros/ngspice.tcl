# ngspice runs: one folder and one thread a run, figures read from 'name = value' lines

namespace eval ngspice {}

# Transient and operating-point decks must run on KLU; noise decks pass SPARSE,
# because ngspice 45 refuses .noise under KLU.
proc ngspice::run {folder deck {solver KLU}} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set file [open $path w]
    puts $file $deck
    close $file
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp" > $log 2>@1} message]
    set text [ngspice::slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*fatal)} $line] || [string match "*failed!*" $line]} {
            error "ngspice failed in $folder: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    if {[catch {ngspice::require_solver $text $solver} message]} {
        error "$message in $folder"
    }
    return [ngspice::figures $text]
}

proc ngspice::require_solver {text solver} {
    set used [ngspice::solver $text]
    if {$used ne $solver} {
        error "ngspice: ran on $used, not $solver"
    }
}

# The linear solver named in a log; every analysis of the run must name the same one
proc ngspice::solver {text} {
    set names {}
    foreach {line name} [regexp -all -inline -line {^Using (\S+).* as Direct Linear Solver} $text] {
        lappend names $name
    }
    set names [lsort -unique $names]
    if {[llength $names] == 0} {
        error "ngspice: the log names no linear solver"
    }
    if {[llength $names] > 1} {
        error "ngspice: the log names several solvers: [join $names {, }]"
    }
    return [lindex $names 0]
}

# Lines ahead of a bench's own: models, temperature, supply and the netlist under test
proc ngspice::header {models corner netlist} {
    set lines $models
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    lappend lines ".include \"[file normalize $netlist]\""
    return $lines
}

# A bench file made runnable outside signoff, its title line kept first
proc ngspice::bench {path models corner netlist} {
    if {![file exists $path]} {
        error "ngspice: no bench $path"
    }
    set lines [split [ngspice::slurp $path] \n]
    if {![string match {\**} [lindex $lines 0]]} {
        error "ngspice: $path has no title line"
    }
    return [join [concat [lrange $lines 0 0] [ngspice::header $models $corner $netlist] [lrange $lines 1 end]] \n]
}

proc ngspice::slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# name = number lines; a name printed twice keeps its last value
proc ngspice::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice: unreadable value in '$line'"
            }
            dict set found $name $value
        }
    }
    return $found
}
