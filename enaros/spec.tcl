# Limits files and sign-off configurations, read through Python's tomllib so that no TOML parser is written here
package require json

namespace eval spec {
    # include paths start at the project's root, the folder signoff runs in
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # keys that hold arrays of tables, which add up over the files
    variable arrays {bench cell corner fault goal rebuilt spec}

    # keys that hold one table, whose entries add up
    variable tables {limits spice vars}
}

proc spec::read {path} {
    if {![file exists $path]} {
        error "spec: no limits file $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path} text]} {
        error "spec: cannot read $path: $text"
    }
    return [json::json2dict $text]
}

proc spec::corners {limits} {
    if {![dict exists $limits corner] || [llength [dict get $limits corner]] == 0} {
        error "spec: the limits file names no corner"
    }
    return [dict get $limits corner]
}

# A sign-off configuration with every file it includes, read in signoff's order
proc spec::configuration {path} {
    set config [lindex [spec::gather $path {}] 0]
    if {![dict exists $config corner]} {
        dict set config corner {}
    }
    return $config
}

# One file over the files it includes, depth first, with the list of files read so far. An
# include that brings in a limits file goes before the others, since signoff binds the first
# entry that matches. A file already read adds nothing, so a loop of includes ends.
proc spec::gather {path sources} {
    variable root
    set key [file normalize $path]
    if {$key in $sources} {
        return [list {} $sources]
    }
    lappend sources $key
    set config [spec::read $path]
    set first {}
    set later {}
    if {[dict exists $config include]} {
        foreach other [dict get $config include] {
            set file [file join $root $other]
            if {![file exists $file]} {
                error "spec: $path includes $other, and there is no such file"
            }
            set known [llength $sources]
            lassign [spec::gather $file $sources] part sources
            if {[llength [lsearch -all -glob [lrange $sources $known end] *.limits.toml]]} {
                lappend first $part
            } else {
                lappend later $part
            }
        }
        dict unset config include
    }
    set whole {}
    foreach part [list {*}$first {*}$later $config] {
        set whole [spec::merge $whole $part]
    }
    return [list $whole $sources]
}

# Arrays of tables add up and corners merge by name. Elsewhere the first value set stands.
proc spec::merge {whole part} {
    variable arrays
    variable tables
    dict for {key value} $part {
        if {![dict exists $whole $key]} {
            dict set whole $key $value
        } elseif {$key eq "corner"} {
            dict set whole corner [spec::merge_corners [dict get $whole corner] $value]
        } elseif {$key in $arrays} {
            dict lappend whole $key {*}$value
        } elseif {$key in $tables} {
            dict set whole $key [dict merge $value [dict get $whole $key]]
        }
    }
    return $whole
}

# A corner named again may only add keys to the first one of its name
proc spec::merge_corners {corners others} {
    foreach other $others {
        set names [lmap corner $corners {dict get $corner name}]
        set index [lsearch -exact $names [dict get $other name]]
        if {$index < 0} {
            lappend corners $other
        } else {
            lset corners $index [dict merge $other [lindex $corners $index]]
        }
    }
    return $corners
}
