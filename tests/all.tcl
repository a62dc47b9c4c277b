# Runs every tcltest file in tests/ in its own interpreter and exits non-zero on any failure
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $path 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary, counted as failed"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
