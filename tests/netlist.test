package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root enaros ngspice.tcl]
source [file join $root enaros netlist.tcl]
set cases [file join $root tests cases netlist]
set work [file join $root build tests netlist]

proc case {name} {
    netlist::read [file join $::cases $name]
}

proc femtofarads {sums} {
    dict map {net farads} $sums {format %.4f [expr {$farads * 1e15}]}
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return "no error"
}

set suffixes {1t 1T 1g 1G 1meg 1MEG 1k 1K 1mil 1MIL 1m 1M 1u 1U 1n 1N 1p 1P 1f 1F 1a 1A}

# Numbers

test value-mil {10mil is ten thousandths of an inch in metres, not 10 milli} -body {
    format %.6g [netlist::value 10mil]
} -result 0.000254

test value-meg-milli {1meg is mega, 1m milli, 1mil a thousandth of an inch} -body {
    lmap word {1meg 1Meg 1mega 1m 1M 1mA 1mil 1mils} {format %.6g [netlist::value $word]}
} -result {1e+06 1e+06 1e+06 0.001 0.001 0.001 2.54e-05 2.54e-05}

test value-units {a suffix followed by unit letters, and unit letters alone} -body {
    lmap word {1.5fF 2Meg 100ohm 7F 1.2e-16 .3p -2n 300a 4k 2.5e-16} {format %.6g [netlist::value $word]}
} -result {1.5e-15 2e+06 100 7e-15 1.2e-16 3e-13 -2e-09 3e-16 4000 2.5e-16}

test value-suffixes {every suffix in lower and upper case} -body {
    lmap word $suffixes {format %.6g [netlist::value $word]}
} -result {1e+12 1e+12 1e+09 1e+09 1e+06 1e+06 1000 1000 2.54e-05 2.54e-05 0.001 0.001 1e-06 1e-06 1e-09 1e-09 1e-12 1e-12 1e-15 1e-15 1e-18 1e-18}

test value-leading-zero {a leading zero does not make an octal number} -body {
    lmap word {010p 08 -007} {format %.6g [netlist::value $word]}
} -result {1e-11 8 -7}

test value-refused {an empty value, 1.2.3 and other garbled numbers are refused} -body {
    lmap word {{} 1.2.3 1.0.5f f1 1e-f 1,5f 2x3} {failure { netlist::value $word }}
} -result [list "error: not a number: ''" "error: not a number: '1.2.3'" "error: not a number: '1.0.5f'" \
    "error: not a number: 'f1'" "error: not a number: '1e-f'" "error: not a number: '1,5f'" "error: not a number: '2x3'"]

# ngspice reads each suffix of an element value the same way; one capacitor a suffix
test value-ngspice {every suffix as ngspice reads a capacitor's value} -body {
    set words [concat $suffixes {10mil 1.5fF 2Meg}]
    set lines {"* element values with every suffix" "v1 n 0 1" ".option klu"}
    set k 0
    foreach word $words {
        lappend lines "c$k n 0 $word"
        incr k
    }
    lappend lines .control op
    for {set k 0} {$k < [llength $words]} {incr k} {
        lappend lines "let value$k = @c$k\[capacitance\]"
    }
    lappend lines "print [join [lmap word $words {string cat value [lsearch $words $word]}]]" .endc .end
    set figures [ngspice::run [file join $work suffixes] [join $lines \n]]
    set differ {}
    set k 0
    foreach word $words {
        set simulated [dict get $figures value$k]
        if {abs($simulated / [netlist::value $word] - 1) > 1e-6} {
            lappend differ "$word $simulated"
        }
        incr k
    }
    set differ
} -result {}

test dotted-value {1.2.3 fails naming the file, the line and the value} -body {
    failure { netlist::capacitance [case dotted.spice] dotted a }
} -match glob -result "error: netlist: */dotted.spice line 4 has a value that is not a number: '1.2.3'"

test empty-value {an empty value fails naming the file and the line} -body {
    failure { netlist::capacitance [case empty.spice] empty a }
} -match glob -result "error: netlist: */empty.spice line 4 has no value: *"

# Lines

test continuation {a continued line keeps its first line's number and reads whole} -body {
    set circuit [case continued.spice]
    list [lindex [dict get $circuit lines] 1] [femtofarads [netlist::capacitance $circuit continued a]]
} -result {{3 {C1 a  vss 1.5fF}} {a 2.5000}}

test unreadable-line {a line that is no SPICE line fails naming the file and the line} -body {
    failure { netlist::nodes [case unreadable.spice] unreadable }
} -match glob -result "error: netlist: */unreadable.spice line 4 is not a SPICE line: C2 a vss {1f"

test few-nodes {an M line with three nodes fails} -body {
    failure { netlist::nodes [netlist::parse ".subckt s d g s\nm1 d g s\n.ends" s.spice] s }
} -result "error: netlist: s.spice line 2 has fewer than 4 nodes: m1 d g s"

test continues-nothing {a continuation with no line before it fails} -body {
    failure { netlist::parse "* title\n+ a b" s.spice }
} -result "error: netlist: s.spice line 2 continues nothing"

test nested {a subcircuit opened inside another, or left open, fails} -body {
    list [failure { netlist::parse ".subckt a x\n.subckt b y\n.ends\n.ends" s.spice }] \
        [failure { netlist::parse ".subckt a x\nr1 x 0 1" s.spice }]
} -result {{error: netlist: s.spice line 2 opens a subcircuit inside a} {error: netlist: s.spice has no .ends for subcircuit a}}

test no-subcircuit {a subcircuit the netlist lacks fails, naming both} -body {
    failure { netlist::ports [case pieces.spice] nocell }
} -match glob -result "error: netlist: no subcircuit nocell in */pieces.spice"

test after-end {lines after .end are not read} -body {
    netlist::subcircuits [netlist::parse ".subckt a x\n.ends\n.end\n.subckt b y\n.ends"]
} -result a

# Elements

test fields {nodes of each kind, the subcircuit of an X line and its parameters} -body {
    set circuit [netlist::parse [join {
        ".SUBCKT s in out vdd vss params: w=1"
        "xi in mid vdd vss inv params: w = 2 l=0.15"
        "M1 out mid vss vss nfet w=1"
        "r1 out n1 1k"
        "c1 n1 vss 2f"
        ".param k=2"
        ".ends"} \n] s.spice]
    list [netlist::ports $circuit s] [netlist::nodes $circuit s] [netlist::instances $circuit S] \
        [netlist::passives $circuit s {r c}]
} -result {{in out vdd vss} {in mid vdd vss out n1} {{xi {in mid vdd vss} inv {w 2 l 0.15}}} {{r1 out n1 1k 1000.0} {c1 n1 vss 2f 2e-15}}}

# Net capacitance

test neighbours {beside a_b, the piece a__3 is a's and a_b__1 is a_b's} -body {
    femtofarads [netlist::capacitance [case pieces.spice] pieces {a a_b}]
} -result {a 41.0000 a_b 10.0000}

test longer-name {a piece that matches two listed nets goes to the longer name} -body {
    femtofarads [netlist::capacitance [case pieces.spice] pieces {a a__b}]
} -result {a 9.0000 a__b 32.0000}

test same-net {a capacitor between two pieces of one net is not counted} -body {
    set caps [netlist::capacitance [netlist::parse ".subckt c a vss\nC1 a a__1 2f\nC2 a__1 vss 1f\n.ends"] c a]
    femtofarads $caps
} -result {a 1.0000}

test ground {a capacitor to vss and one to 0 each count once on the listed net} -body {
    set caps [netlist::capacitance [netlist::parse ".subckt c a vss\nC1 a vss 2f\nC2 a__1 0 1f\n.ends"] c a]
    femtofarads $caps
} -result {a 3.0000}

test missing-net {a listed net with no piece fails, naming it} -body {
    failure { netlist::capacitance [case pieces.spice] pieces {a ring9} }
} -match glob -result "error: netlist: net ring9 has no piece in subcircuit pieces of */pieces.spice"

test inline-comments {a semicolon and a dollar sign between blanks end a line, as in ngspice} -body {
    set circuit [case comments.spice]
    list [netlist::instances $circuit top] [lmap element [netlist::passives $circuit top c] {lrange $element 0 3}]
} -result {{{X1 {a mid} sub {}}} {{C1 mid b 2f} {C2 a b 1f}}}

test missing-file {a missing netlist fails, naming it} -body {
    failure { case nothing.spice }
} -match glob -result "error: netlist: couldn't open \"*nothing.spice\": no such file or directory"

cleanupTests
