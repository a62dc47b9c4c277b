# ngspice runs: one folder and one thread a run, figures read from 'name = value' lines

namespace eval ngspice {}

proc ngspice::run {folder deck} {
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
    return [ngspice::figures $text]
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
