# The locked limits file, read through Python's tomllib so that no TOML parser is written here
package require json

namespace eval spec {}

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

# A sign-off configuration with the limits it includes, corners of both in order
proc spec::configuration {path} {
    set config [spec::read $path]
    set corners {}
    if {[dict exists $config include]} {
        foreach include [dict get $config include] {
            set limits [spec::read [file join [file dirname [file dirname $path]] $include]]
            dict for {key value} $limits {
                if {$key ne "corner" && ![dict exists $config $key]} { dict set config $key $value }
            }
            lappend corners {*}[spec::corners $limits]
        }
    }
    if {[dict exists $config corner]} {
        lappend corners {*}[dict get $config corner]
    }
    dict set config corner $corners
    return $config
}
