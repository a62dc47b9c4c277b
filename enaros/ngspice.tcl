# ngspice runs: one folder and one thread a run, figures read from 'name = value' lines

namespace eval ngspice {}

# Transient and operating-point decks must run on KLU; noise decks pass SPARSE,
# because ngspice 45 refuses .noise under KLU.
proc ngspice::run {folder deck {solver KLU}} {
    ngspice::prepare $folder $deck
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    return [ngspice::check $folder $solver $status $message]
}

# Several decks at once, at most jobs of them running: a list of folder and deck pairs.
# Returns the figures of each run in the same order.
proc ngspice::run_all {runs jobs {solver KLU}} {
    set folders {}
    foreach {folder deck} $runs {
        ngspice::prepare $folder $deck
        lappend folders [file normalize $folder]
    }
    set list [file join [file dirname [lindex $folders 0]] runs.txt]
    set file [open $list w]
    puts $file [join $folders \n]
    close $file
    catch {exec sh -c "xargs -P $jobs -I@ sh -c 'cd \"@\" && ngspice -b run.sp > run.log 2>&1; echo \$? > status' < '$list'"}
    set results {}
    foreach folder $folders {
        set code [string trim [ngspice::slurp [file join $folder status]]]
        lappend results [ngspice::check $folder $solver [expr {$code ne "0"}] "ngspice exited with $code"]
    }
    return $results
}

proc ngspice::prepare {folder deck} {
    file mkdir $folder
    set file [open [file join $folder run.sp] w]
    puts $file $deck
    close $file
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init
}

proc ngspice::check {folder solver status message} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "ngspice: no log in $folder: $message"
    }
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
