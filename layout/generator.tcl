# Row generator: kit devices in an NMOS and a PMOS row, channel-routed between them, in guard rings

# Drawing rules and plan constants, in internal units of 5 nm. A via pad is
# 52 x 64 with metal past the cut on two sides; the track pitch of 92 lets a PMOS and
# an NMOS stub share a column when their tracks are neighbours.
set rule {
    diff_space 54  poly_space 42  m1_space 28  m2_space 28  m1_stub 52
    via 52  via_end 6  mcon 34  track_pitch 92  jog_bar 46  line_width 46
    ring_width 58  ring_core 34  ring_gap 80  ring_contact_inset 80  well_margin 36
    res_gap 120  res_line_gap 160  rail_low 16  rail_high 68  jumper_low 12  jumper_high 46
    comb_gap 28  fold_height 500
    search_window 200  search_step 5  constraint_cost 20  chain_cost 300
}
dict for {key value} $rule { set $key $value }

# The block's ports in the schematic's order, each with Magic's port class and use, as the
# README's port table gives them. lef write turns them into each pin's DIRECTION and USE.
set ports {
    en  {input signal}
    out {output signal}
    vdd {inout power}
    vss {inout ground}
}

# Netlist reading

source [file join [file dirname [file dirname [file normalize [info script]]]] enaros netlist.tcl]

# Ports and X elements of each subcircuit, every name folded to lower case
proc read_netlist {path} {
    set file [open $path]
    set text [string tolower [read $file]]
    close $file
    set circuit [netlist::parse $text $path]
    set subckts {}
    foreach name [netlist::subcircuits $circuit] {
        dict set subckts $name ports [netlist::ports $circuit $name]
        dict set subckts $name elements [netlist::instances $circuit $name]
    }
    return $subckts
}

# Flat devices: name -> model, nets, parameters; inner nets of an instance get its name as prefix
proc flatten {subckts top} {
    set devices {}
    foreach element [dict get $subckts $top elements] {
        lassign $element name nodes model params
        if {[dict exists $subckts $model]} {
            set map {}
            foreach port [dict get $subckts $model ports] node $nodes {
                dict set map $port $node
            }
            foreach inner [dict get $subckts $model elements] {
                lassign $inner iname inodes imodel iparams
                set nets {}
                foreach node $inodes {
                    if {[dict exists $map $node]} {
                        lappend nets [dict get $map $node]
                    } else {
                        lappend nets $name/$node
                    }
                }
                dict set devices $name/$iname [dict create model $imodel nets $nets params $iparams]
            }
        } else {
            dict set devices $name [dict create model $model nets $nodes params $params]
        }
    }
    return $devices
}

# Device generation

# Geometry of a generated cell around its origin, from its own paint
proc measure {cell layers pads fingers} {
    load $cell
    set far 1000000
    set geometry {}
    foreach {key types} $layers {
        box values -$far -$far $far $far
        select clear
        select area $types
        dict set geometry $key [select bbox]
    }
    if {[dict exists $geometry diff]} {
        lassign [dict get $geometry diff] x0 y0 x1 y1
        # diffusion stripes are evenly spaced; the first one alone gives their width
        box values -$far $y0 $far $y1
        select clear
        select area m1
        lassign [select bbox] ux0 uy0 ux1 uy1
        box values $ux0 $y0 [expr {$ux0 + 60}] $y1
        select clear
        select area m1
        set width [expr {[lindex [select bbox] 2] - $ux0}]
        set pitch [expr {($ux1 - $ux0 - $width) / $fingers}]
        set stripes {}
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx0 [expr {$ux0 + $i * $pitch}]
            lappend stripes [list $sx0 $uy0 [expr {$sx0 + $width}] $uy1]
        }
        dict set geometry stripes $stripes
        set windows [dict create \
            pad_top [list -$far [expr {$y1 + 1}] $far $far] \
            pad_bottom [list -$far -$far $far [expr {$y0 - 1}]]]
        foreach key $pads {
            box values {*}[dict get $windows $key]
            select clear
            select area m1
            dict set geometry $key [select bbox]
        }
    }
    select clear
    return $geometry
}

# Stripe of a side: left, right, or a stripe index
proc stripe_box {geometry side} {
    set stripes [dict get $geometry stripes]
    switch $side {
        left { return [lindex $stripes 0] }
        right { return [lindex $stripes end] }
        default { return [lindex $stripes $side] }
    }
}

proc place_cell {cell instance x y {orientation 0}} {
    select cell $instance
    delete
    getcell $cell $orientation child 0 0 parent $x $y
    identify $instance
    select clear
}

# One generated device, parked below the layout until placed; Magic refuses two
# uses of one cell at the same place
proc generate {name model params} {
    global block measured
    load $block
    box values [expr {[incr ::generated] * 20000}] -10000000 [expr {$::generated * 20000}] -10000000
    set instance [string map {/ _} $name]
    magic::gencell sky130::$model $instance {*}$params
    set cell [instance list celldef $instance]
    if {![info exists measured($cell)]} {
        if {[string match *fet* $model]} {
            set diff [expr {[string match *nfet* $model] ? "ndiff" : "pdiff"}]
            set pads {}
            if {[dict get $params topc]} { lappend pads pad_top }
            if {[dict get $params botc]} { lappend pads pad_bottom }
            set measured($cell) [measure $cell [list diff $diff poly poly m1 m1] $pads \
                [dict get $params nf]]
        } else {
            set measured($cell) [measure $cell {xpc xpc m1 m1} {} 1]
        }
        load $block
    }
    return [list $instance $cell $measured($cell)]
}

# Painting

proc paint_box {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc bbox_x {bbox} { return [list [lindex $bbox 0] [lindex $bbox 2]] }

# Rows

# Finger count that brings a width under a height, preferring widths on the 5 nm grid
proc fingers_for {width height} {
    set fingers [expr {int(ceil($width / $height - 1e-9))}]
    for {set count $fingers} {$count < $fingers + 3} {incr count} {
        set steps [expr {$width / $count / 0.005}]
        if {abs($steps - round($steps)) < 1e-6} { return $count }
    }
    return $fingers
}

# Left and right diffusion nets: the net shared with the left neighbour goes left,
# one shared with the right neighbour goes right, else the rail goes left
proc orient {drain source previous_right next_nets rail line} {
    foreach {near far} [list $drain $source $source $drain] {
        if {$near eq $previous_right && $near ni [list $rail $line]} { return [list $near $far] }
    }
    foreach {near far} [list $drain $source $source $drain] {
        if {$far in $next_nets && $far ni [list $rail $line]} { return [list $near $far] }
    }
    if {$source eq $rail} { return [list $source $drain] }
    return [list $drain $source]
}

# Device records for one row: nets on each side, gate contact sides, generated cell
proc build_row {kind order} {
    global devices fold_height
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set line [expr {$kind eq "n" ? "vbn" : "vbp"}]
    set row {}
    set previous_right ""
    set count [llength $order]

    # Devices gated by a bias line are folded into fingers of at most 2.5 um, whatever the
    # other devices' widths. With the fold set by the widest switching device, a smaller
    # buffer once refolded the PMOS bias diode and cut every stage's current by a quarter.
    set fold [expr {$fold_height * 0.005}]

    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $order $i] name partner
        set device [dict get $devices $name]
        lassign [dict get $device nets] drain gate source
        set next_nets {}
        if {$i + 1 < $count} {
            set next [dict get $devices [lindex $order [expr {$i + 1}] 0]]
            set next_nets [list [lindex [dict get $next nets] 0] [lindex [dict get $next nets] 2]]
        }
        lassign [orient $drain $source $previous_right $next_nets $rail $line] left right
        set far_gate [expr {$gate eq $line}]
        set params [dict get $device params]
        set w [dict get $params w]
        set l [dict get $params l]
        set fingers 1
        # under 0.26 um of length the generator alternates gate contacts between
        # both ends of the fingers, which would put one on the channel side
        if {$far_gate && $rail in [list $left $right] && $w > $fold && $l >= 0.26} {
            set fingers [fingers_for $w $fold]
            set w [format %.3f [expr {$w / $fingers}]]
        }
        # with an even count both outer stripes carry the non-rail net
        if {$fingers % 2 == 0} {
            set other [expr {$left eq $rail ? $right : $left}]
            set stripe_nets [lrepeat [expr {$fingers + 1}] $other]
            for {set s 1} {$s < $fingers} {incr s 2} { lset stripe_nets $s $rail }
        } else {
            set stripe_nets {}
            for {set s 0} {$s <= $fingers} {incr s} {
                lappend stripe_nets [expr {$s % 2 ? $right : $left}]
            }
        }
        set left [lindex $stripe_nets 0]
        set right [lindex $stripe_nets end]
        set nets [list $left $gate $right]
        set previous_right $right
        # the channel lies above the NMOS row and below the PMOS row
        if {$kind eq "n"} {
            set topc [expr {!$far_gate}]
        } else {
            set topc $far_gate
        }
        set botc [expr {!$topc}]
        if {$w < 0.42} {
            puts stderr "$::block: $name is $w um wide; the generator draws 0.42 um"
        }
        lassign [generate $name [dict get $device model] \
            [list w $w l $l nf $fingers m 1 guard 0 topc $topc botc $botc \
                 full_metal 1 viasrc 100 viadrn 100 viagate 100]] instance cell geometry
        lappend row [dict create name $name kind $kind nets $nets far_gate $far_gate \
            instance $instance cell $cell geometry $geometry partner $partner \
            rail $rail line $line stubs {} stripe_nets $stripe_nets]
    }
    return $row
}

# Pads on the channel side and on the far side of a device
proc pad_sides {record} {
    set geometry [dict get $record geometry]
    set top [expr {[dict exists $geometry pad_top] ? [dict get $geometry pad_top] : {}}]
    set bottom [expr {[dict exists $geometry pad_bottom] ? [dict get $geometry pad_bottom] : {}}]
    if {[dict get $record kind] eq "n"} {
        return [list $top $bottom]
    }
    return [list $bottom $top]
}

# How far a row reaches from the far edge of its diffusions to its channel side
proc channel_reach {records} {
    global comb_gap jog_bar
    set reach 0
    foreach record $records {
        set geometry [dict get $record geometry]
        lassign [dict get $geometry diff] diff_x0 diff_y0 diff_x1 diff_y1
        set comb [expr {[llength [dict get $record comb]] > 0}]
        if {[dict get $record kind] eq "n"} {
            set edge [expr {max([lindex [dict get $geometry poly] 3], [lindex [dict get $geometry m1] 3])}]
            if {$comb} { set edge [expr {max($edge, $diff_y1 + $comb_gap + $jog_bar)}] }
            set extent [expr {$edge - $diff_y0}]
        } else {
            set edge [expr {min([lindex [dict get $geometry poly] 1], [lindex [dict get $geometry m1] 1])}]
            if {$comb} { set edge [expr {min($edge, $diff_y0 - $comb_gap - $jog_bar)}] }
            set extent [expr {$diff_y1 - $edge}]
        }
        set reach [expr {max($reach, $extent)}]
    }
    return $reach
}

# Whether a row has a device with its gate or a diffusion on the row's bias line
proc uses_line {records} {
    foreach record $records {
        if {[dict get $record far_gate]} { return 1 }
        if {[lsearch -index 0 [dict get $record columns] far] >= 0} { return 1 }
    }
    return 0
}

# How far the far-side pads of a row reach past its diffusions
proc far_overhang {records} {
    set overhang 0
    foreach record $records {
        lassign [pad_sides $record] channel_pad far_pad
        if {$far_pad eq ""} continue
        set diff [dict get $record geometry diff]
        if {[dict get $record kind] eq "n"} {
            set reach [expr {[lindex $diff 1] - [lindex $far_pad 1]}]
        } else {
            set reach [expr {[lindex $far_pad 3] - [lindex $diff 3]}]
        }
        set overhang [expr {max($overhang, $reach)}]
    }
    return $overhang
}

# Column of a diffusion stub: on the stripe, or pushed out past the gate pad on that side
proc stub_column {record side pad} {
    global m1_space m1_stub
    set geometry [dict get $record geometry]
    lassign [stripe_box $geometry $side] x0 y0 x1 y1
    set centre [expr {($x0 + $x1) / 2}]
    if {$pad eq ""} {
        return $centre
    }
    lassign $pad px0 py0 px1 py1
    if {$side eq "left"} {
        return [expr {min($centre, $px0 - $m1_space - $m1_stub / 2)}]
    }
    return [expr {max($centre, $px1 + $m1_space + $m1_stub / 2)}]
}

# Decide every terminal's connection: rail via, far line, li jumper or channel stub
proc connect_rows {rows_name} {
    upvar $rows_name rows
    set channel_nets {}
    set groups {}
    foreach kind {n p} {
        set row [dict get $rows $kind]
        set count [llength $row]
        for {set i 0} {$i < $count} {incr i} {
            set record [lindex $row $i]
            lassign [dict get $record nets] left gate right
            set rail [dict get $record rail]
            set line [dict get $record line]
            set stubs {}
            foreach side {left right} net [list $left $right] {
                if {$net eq $rail} {
                    lappend stubs [list rail $side $net]
                } elseif {$net eq $line} {
                    lappend stubs [list far $side $net]
                } else {
                    lappend stubs [list open $side $net]
                }
            }
            set stripe_nets [dict get $record stripe_nets]
            for {set s 1} {$s < [llength $stripe_nets] - 1} {incr s} {
                if {[lindex $stripe_nets $s] eq $rail} {
                    lappend stubs [list rail $s $rail]
                }
            }
            if {$gate eq $line} {
                lappend stubs [list far_gate gate $gate]
            } else {
                lappend stubs [list channel gate $gate]
                dict lappend channel_nets $gate gate
            }
            dict set record stubs $stubs
            lset row $i $record
        }
        dict set rows $kind $row
    }

    # li jumpers between neighbours whose facing diffusions share a net
    set jumpers {}
    foreach kind {n p} {
        set row [dict get $rows $kind]
        set group_of {}
        set next_group 0
        for {set i 0} {$i < [llength $row]} {incr i} {
            set record [lindex $row $i]
            foreach stub [dict get $record stubs] {
                lassign $stub type side net
                if {$type ne "open"} continue
                set key $i/$side
                if {$side eq "left" && $i > 0} {
                    set previous [lindex $row [expr {$i - 1}]]
                    if {[lindex [dict get $previous nets] 2] eq $net
                            && [dict exists $group_of [expr {$i - 1}]/right]} {
                        dict set group_of $key [dict get $group_of [expr {$i - 1}]/right]
                        lappend jumpers [list $kind [expr {$i - 1}] $i]
                        continue
                    }
                }
                # a folded device joins its two outer stripes itself
                if {$side eq "right" && [dict exists $group_of $i/left]
                        && [lindex [dict get $record nets] 0] eq $net} {
                    dict set group_of $key [dict get $group_of $i/left]
                    continue
                }
                dict set group_of $key [list $kind $net [incr next_group]]
            }
        }
        dict for {key group} $group_of {
            dict set groups $group 1
        }
        dict set rows ${kind}_group_of $group_of
    }
    dict for {group flag} $groups {
        dict lappend channel_nets [lindex $group 1] $group
    }

    # A far line that other rows reach needs one channel stub in its own row
    foreach kind {n p} {
        set row [dict get $rows $kind]
        set line [dict get [lindex $row 0] line]
        if {![dict exists $channel_nets $line]} continue
        for {set i 0} {$i < [llength $row]} {incr i} {
            set record [lindex $row $i]
            set stubs [dict get $record stubs]
            set index [lsearch -index 0 $stubs far]
            if {$index < 0} continue
            lassign [lindex $stubs $index] type side net
            if {$net ne $line} continue
            lappend stubs [list channel $side $net]
            dict set record stubs $stubs
            lset row $i $record
            dict lappend channel_nets $line far
            break
        }
        dict set rows $kind $row
    }

    # Each group of a routed net sends one stub, from its leftmost member
    foreach kind {n p} {
        set row [dict get $rows $kind]
        set group_of [dict get $rows ${kind}_group_of]
        set done {}
        for {set i 0} {$i < [llength $row]} {incr i} {
            set record [lindex $row $i]
            set stubs {}
            foreach stub [dict get $record stubs] {
                lassign $stub type side net
                if {$type eq "open"} {
                    set group [dict get $group_of $i/$side]
                    set routed [expr {[llength [dict get $channel_nets $net]] > 1}]
                    if {$routed && ![dict exists $done $group]} {
                        dict set done $group 1
                        set stub [list channel $side $net]
                    } else {
                        set stub [list local $side $net]
                    }
                }
                lappend stubs $stub
            }
            dict set record stubs $stubs
            lset row $i $record
        }
        dict set rows $kind $row
    }
    dict set rows jumpers $jumpers
}

# Column offsets and extents of each device around its origin
proc shape_devices {rows_name} {
    upvar $rows_name rows
    global m1_stub
    foreach kind {n p} {
        set row [dict get $rows $kind]
        for {set i 0} {$i < [llength $row]} {incr i} {
            set record [lindex $row $i]
            set geometry [dict get $record geometry]
            lassign [pad_sides $record] channel_pad far_pad
            set m1_x [list {*}[bbox_x [stripe_box $geometry left]] {*}[bbox_x [stripe_box $geometry right]]]
            foreach pad [list $channel_pad $far_pad] {
                if {$pad ne ""} { lappend m1_x {*}[bbox_x $pad] }
            }
            set columns {}
            foreach stub [dict get $record stubs] {
                lassign $stub type side net
                switch $type {
                    channel {
                        if {$side eq "gate"} {
                            set x 0
                        } else {
                            set x [stub_column $record $side $channel_pad]
                        }
                        lappend columns [list channel $side $net $x]
                    }
                    far {
                        lappend columns [list far $side $net [stub_column $record $side $far_pad]]
                    }
                    rail {
                        lassign [stripe_box $geometry $side] x0 y0 x1 y1
                        lappend columns [list rail $side $net [expr {($x0 + $x1) / 2}]]
                    }
                }
            }
            foreach column $columns {
                set x [lindex $column 3]
                lappend m1_x [expr {$x - $m1_stub / 2}] [expr {$x + $m1_stub / 2}]
            }
            # stripes of the non-rail net of a folded device, joined past the channel end
            set comb {}
            set stripe_nets [dict get $record stripe_nets]
            if {[llength $stripe_nets] > 2} {
                for {set s 0} {$s < [llength $stripe_nets]} {incr s} {
                    if {[lindex $stripe_nets $s] ne [dict get $record rail]} { lappend comb $s }
                }
            }
            if {[llength $comb] < 2} { set comb {} }
            dict set record comb $comb
            dict set record columns $columns
            dict set record extent_m1 [list [tcl::mathfunc::min {*}$m1_x] [tcl::mathfunc::max {*}$m1_x]]
            dict set record extent_diff [bbox_x [dict get $geometry diff]]
            dict set record extent_poly [bbox_x [dict get $geometry poly]]
            lset row $i $record
        }
        dict set rows $kind $row
    }
}

# Leftmost origin for a device right of its neighbour, or right of the start limits
proc next_origin {record previous previous_x start} {
    global diff_space poly_space m1_space
    set x -1000000000
    foreach layer {diff poly m1} space [list $diff_space $poly_space $m1_space] {
        set left [lindex [dict get $record extent_$layer] 0]
        if {$previous eq ""} {
            set limit [expr {[dict get $start $layer] - $left}]
        } else {
            set right [lindex [dict get $previous extent_$layer] 1]
            set limit [expr {$previous_x + $right + $space - $left}]
        }
        set x [expr {max($x, $limit)}]
    }
    return $x
}

# Channel columns of a device placed at x
proc channel_columns {record x} {
    set result {}
    foreach column [dict get $record columns] {
        lassign $column type side net offset
        if {$type eq "channel"} {
            lappend result [list [expr {$x + $offset}] $net]
        }
    }
    return $result
}

# Shift that clears columns from blocked ones and from near misses with columns of
# the other row on the same net (those must coincide or stand apart)
proc column_shift {columns others blocked clearance} {
    foreach column $columns {
        lassign $column cx cnet
        foreach other $blocked {
            set distance [expr {[lindex $other 0] - $cx}]
            if {abs($distance) < $clearance} {
                return [expr {$distance + $clearance}]
            }
        }
        foreach other $others {
            lassign $other ox onet
            set distance [expr {$ox - $cx}]
            if {$onet ne $cnet || $distance == 0 || abs($distance) >= $clearance} continue
            return [expr {$distance > 0 ? $distance : $distance + $clearance}]
        }
    }
    return 0
}

# Where a PMOS and an NMOS column of different nets overlap, the PMOS net's track
# must lie above the NMOS net's
proc column_constraints {pmos_columns nmos_columns clearance} {
    set edges {}
    foreach column $pmos_columns {
        lassign $column cx cnet
        foreach other $nmos_columns {
            lassign $other ox onet
            if {$onet ne $cnet && abs($ox - $cx) < $clearance} {
                lappend edges [list $cnet $onet]
            }
        }
    }
    return $edges
}

proc reaches {graph from to} {
    set seen [dict create $from 1]
    set stack [list $from]
    while {[llength $stack] > 0} {
        set node [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {$node eq $to} { return 1 }
        if {![dict exists $graph $node]} continue
        foreach next [dict get $graph $node] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend stack $next
            }
        }
    }
    return 0
}

# Edges on the longest downward path of the constraint graph
proc longest_path {graph} {
    set depth {}
    set longest 0
    foreach node [dict keys $graph] {
        set longest [expr {max($longest, [path_below $graph $node depth])}]
    }
    return $longest
}

proc path_below {graph node memo_name} {
    upvar $memo_name memo
    if {[dict exists $memo $node]} { return [dict get $memo $node] }
    set length 0
    if {[dict exists $graph $node]} {
        foreach lower [dict get $graph $node] {
            set length [expr {max($length, 1 + [path_below $graph $lower memo])}]
        }
    }
    dict set memo $node $length
    return $length
}

# Both rows left to right, each PMOS device with its NMOS partner at one x, then
# each nudged right where that keeps the channel's constraint chains short.
# Returns the constraint graph: net -> nets whose tracks lie below.
proc place_rows {rows_name starts blocked} {
    upvar $rows_name rows
    global m1_stub m1_space search_window search_step constraint_cost chain_cost
    set clearance [expr {$m1_stub + $m1_space}]

    # one sequence of single devices and partner pairs
    set nmos_row [dict get $rows n]
    set pmos_row [dict get $rows p]
    set partner_of {}
    for {set j 0} {$j < [llength $pmos_row]} {incr j} {
        set partner [dict get [lindex $pmos_row $j] partner]
        if {$partner ne ""} { dict set partner_of $partner $j }
    }
    set sequence {}
    set j 0
    for {set i 0} {$i < [llength $nmos_row]} {incr i} {
        set name [dict get [lindex $nmos_row $i] name]
        if {[dict exists $partner_of $name] && [dict get $partner_of $name] >= $j} {
            set k [dict get $partner_of $name]
            for {} {$j < $k} {incr j} { lappend sequence [list -1 $j] }
            lappend sequence [list $i $k]
            incr j
        } else {
            lappend sequence [list $i -1]
        }
    }
    for {} {$j < [llength $pmos_row]} {incr j} { lappend sequence [list -1 $j] }

    set placed(n) {}
    set placed(p) {}
    foreach kind {n p} {
        set previous($kind) ""
        set previous_x($kind) 0
    }
    set above {}
    set longest 0
    foreach item $sequence {
        set members {}
        foreach kind {n p} index $item {
            if {$index >= 0} { lappend members $kind $index }
        }
        set start -1000000000
        foreach {kind index} $members {
            set record [lindex [dict get $rows $kind] $index]
            set start [expr {max($start, [next_origin $record $previous($kind) \
                $previous_x($kind) [dict get $starts $kind]])}]
        }
        set x $start
        set best {}
        while {$x <= $start + $search_window || [llength $best] == 0} {
            # bounded on both the shift and the search step
            if {[llength $best] == 0 && $x > $start + 20 * $search_window} {
                set names [lmap {kind index} $members {dict get [lindex [dict get $rows $kind] $index] name}]
                error "no place for [join $names { and }] without a cycle of channel constraints"
            }
            set new(n) {}
            set new(p) {}
            foreach {kind index} $members {
                set new($kind) [channel_columns [lindex [dict get $rows $kind] $index] $x]
            }
            set shift [expr {max([column_shift $new(p) [concat $placed(n) $new(n)] $blocked $clearance],
                                 [column_shift $new(n) $placed(p) $blocked $clearance])}]
            if {$shift > 0} {
                incr x $shift
                continue
            }
            set graph $above
            set added 0
            set edges [lsort -unique [concat \
                [column_constraints $new(p) [concat $placed(n) $new(n)] $clearance] \
                [column_constraints $placed(p) $new(n) $clearance]]]
            foreach edge $edges {
                lassign $edge upper lower
                if {![dict exists $graph $upper] || $lower ni [dict get $graph $upper]} {
                    dict lappend graph $upper $lower
                    incr added
                }
            }
            set cyclic 0
            foreach edge $edges {
                lassign $edge upper lower
                if {[reaches $graph $lower $upper]} { set cyclic 1 }
            }
            if {!$cyclic} {
                set growth [expr {$added ? [longest_path $graph] - $longest : 0}]
                set cost [expr {$growth * $chain_cost + $added * $constraint_cost + $x - $start}]
                if {[llength $best] == 0 || $cost < [lindex $best 0]} {
                    set best [list $cost $x $graph]
                }
                if {$added == 0} break
            }
            incr x $search_step
        }
        lassign $best cost x above
        set longest [longest_path $above]
        foreach {kind index} $members {
            set row [dict get $rows $kind]
            set record [lindex $row $index]
            dict set record x $x
            lset row $index $record
            dict set rows $kind $row
            lappend placed($kind) {*}[channel_columns $record $x]
            set previous($kind) $record
            set previous_x($kind) $x
        }
    }
    return $above
}

# Left-edge track assignment under vertical constraints, from the PMOS side down;
# returns net -> track index counted from the NMOS side, and the track count
proc assign_tracks {spans above gap} {
    global m2_space m1_stub via_end
    set margin [expr {$m1_stub / 2 + $via_end}]
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set below_of {}
    dict for {upper lowers} $above {
        foreach lower $lowers {
            dict lappend below_of $lower $upper
        }
    }
    set level_of {}
    set level 0
    while {[dict size $level_of] < [llength $order]} {
        if {$level > 4 * [llength $order] + 4} {
            error "channel has a cycle of vertical constraints"
        }
        set end -1000000000
        foreach item $order {
            lassign $item net x0 x1
            if {[dict exists $level_of $net]} continue
            if {$x0 - $margin < $end + $m2_space} continue
            set ready 1
            if {[dict exists $below_of $net]} {
                foreach upper [dict get $below_of $net] {
                    if {![dict exists $level_of $upper] || [dict get $level_of $upper] > $level - $gap} {
                        set ready 0
                    }
                }
            }
            if {!$ready} continue
            dict set level_of $net $level
            set end [expr {$x1 + $margin}]
        }
        incr level
    }
    set count [expr {[tcl::mathfunc::max {*}[dict values $level_of]] + 1}]
    set tracks {}
    dict for {net value} $level_of {
        dict set tracks $net [expr {$count - 1 - $value}]
    }
    return [list $tracks $count]
}

# Rings

# Tap ring of one diffusion type; the sides named in metal_sides also get metal 1
proc draw_tap_ring {tap contact x0 y0 x1 y1 metal_sides} {
    global ring_width ring_core ring_contact_inset mcon
    set inset [expr {($ring_width - $ring_core) / 2}]
    set sides [dict create \
        bottom [list $x0 $y0 $x1 [expr {$y0 + $ring_width}]] \
        top    [list $x0 [expr {$y1 - $ring_width}] $x1 $y1] \
        left   [list $x0 $y0 [expr {$x0 + $ring_width}] $y1] \
        right  [list [expr {$x1 - $ring_width}] $y0 $x1 $y1]]
    dict for {side rect} $sides {
        lassign $rect sx0 sy0 sx1 sy1
        paint_box $tap $sx0 $sy0 $sx1 $sy1
        set core [list [expr {$sx0 + $inset}] [expr {$sy0 + $inset}] \
                       [expr {$sx1 - $inset}] [expr {$sy1 - $inset}]]
        paint_box li {*}$core
        lassign $core cx0 cy0 cx1 cy1
        set gap [expr {$ring_width + $ring_contact_inset}]
        if {$side eq "bottom" || $side eq "top"} {
            paint_box $contact [expr {$x0 + $gap}] $cy0 [expr {$x1 - $gap}] $cy1
        } else {
            paint_box $contact $cx0 [expr {$y0 + $gap}] $cx1 [expr {$y1 - $gap}]
        }
        if {$side in $metal_sides} {
            paint_box mcon $cx0 [expr {$y0 + $gap}] $cx1 [expr {$y1 - $gap}]
            paint_box m1 [expr {$cx0 - 6}] [expr {$y0 + $gap - 12}] \
                         [expr {$cx1 + 6}] [expr {$y1 - $gap + 12}]
        }
    }
}

# NMOS ring: p+ substrate tap around the NMOS row and the resistor, tied to vss
proc draw_nmos_ring {x0 y0 x1 y1} {
    draw_tap_ring psd psc $x0 $y0 $x1 $y1 {left right}
}

# PMOS ring: n+ tap in the n-well around the PMOS row, tied to vdd
proc draw_pmos_ring {x0 y0 x1 y1} {
    draw_tap_ring nsd nsc $x0 $y0 $x1 $y1 {left right}
}

# Rail in metal 2 across a row, dropped onto both metal sides of its ring
proc draw_rail {x0 x1 y0 y1 ring_x0 ring_x1} {
    global ring_width via
    set half [expr {$via / 2}]
    paint_box m2 $x0 $y0 $x1 $y1
    foreach centre [list [expr {$ring_x0 + $ring_width / 2}] [expr {$ring_x1 - $ring_width / 2}]] {
        draw_via_pad $centre $y0
    }
}

# Via 1 with metal 1 and 2 both past it above and below
proc draw_via_pad {x y0} {
    global via via_end
    set half [expr {$via / 2}]
    foreach layer {m1 m2} {
        paint_box $layer [expr {$x - $half}] [expr {$y0 - $via_end}] [expr {$x + $half}] [expr {$y0 + $via + $via_end}]
    }
    paint_box via1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y0 + $via}]
}

proc draw_label {name x y layer index class use} {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}


# Flat row orders from groups of {prefix nmos_names pmos_pairs ?mirrored?}. A prefix names a
# subcircuit instance, whose devices are then prefix/name; an empty prefix takes the names as
# they are. Each PMOS entry is a name and the NMOS name it lines up with, or {}. A mirrored
# group is placed right to left.
proc row_order {groups} {
    set nmos_order {}
    set pmos_order {}
    foreach group $groups {
        lassign $group prefix nmos pmos mirrored
        set path [expr {$prefix eq "" ? "" : "$prefix/"}]
        set pairs {}
        foreach {name partner} $pmos {
            if {$partner ne ""} { set partner $path$partner }
            lappend pairs [list $path$name $partner]
        }
        if {$mirrored ne "" && $mirrored} {
            set nmos [lreverse $nmos]
            set pairs [lreverse $pairs]
        }
        foreach name $nmos {
            lappend nmos_order [list $path$name {}]
        }
        lappend pmos_order {*}$pairs
    }
    return [list $nmos_order $pmos_order]
}

# Whole block: both rows from the flattened netlist, the bias resistor below the NMOS row
# where the block has one (an empty name for none), the channel, rings, rails and pins. Signal
# pins sit on their channel tracks, the power pin on the vdd rail and the ground pin on the
# vss rail.
proc draw_block {block netlist_path nmos_order pmos_order resistor} {
    global rule devices generated ports
    dict for {key value} $rule { set $key $value }
    set ::block $block
    set devices [flatten [read_netlist $netlist_path] $block]
    set generated 0

    drc off
    units internal
    snap internal
    load $block -silent

    set rows [dict create n [build_row n $nmos_order] p [build_row p $pmos_order]]
    connect_rows rows
    shape_devices rows

    # Resistor
    if {$resistor ne ""} {
        set res_device [dict get $devices $resistor]
        if {[lsort [lrange [dict get $res_device nets] 0 1]] ne {vbn vdd}} {
            error "$resistor must join vdd and vbn; the plan has its ends there"
        }
        set res_length [dict get $res_device params l]
        lassign [generate $resistor [dict get $res_device model] [list l $res_length guard 0]] \
            res_instance res_cell res_geometry
        lassign [dict get $res_geometry xpc] rx0 ry0 rx1 ry1
        lassign [dict get $res_geometry m1] mx0 my0 mx1 my1
        set res_half_length $ry1
        set res_half_width $rx1
        set res_pad_end $my1
        set res_pad_half_width $mx1
    }

    # Bias lines in use
    foreach kind {n p} {
        set line_used($kind) [uses_line [dict get $rows $kind]]
    }
    if {$resistor ne ""} { set line_used(n) 1 }

    # Horizontal plan
    set ring_inner $ring_width
    set nmos_start [dict create diff [expr {$ring_inner + $ring_gap}] \
        poly [expr {$ring_inner + $ring_gap}] m1 [expr {$ring_inner + $ring_gap}]]
    set pmos_inner [expr {$well_margin + $ring_width}]
    set pmos_start [dict create diff [expr {$pmos_inner + $ring_gap}] \
        poly [expr {$pmos_inner + $ring_gap}] m1 [expr {$pmos_inner + $ring_gap}]]
    set blocked {}
    set right 0
    # The vdd end of the resistor rises in metal 1 through the channel to the PMOS ring;
    # its column sits left of the rows, so the vbn line and all stubs start right of it.
    if {$resistor ne ""} {
        set res_left [expr {$ring_inner + $res_gap}]
        set res_x [expr {$res_left + $res_half_length}]
        set riser_x0 [expr {$res_x - $res_pad_end}]
        set riser_x1 [expr {$riser_x0 + $m1_stub}]
        set riser_centre [expr {($riser_x0 + $riser_x1) / 2}]
        dict set nmos_start m1 [expr {$riser_x1 + $m1_space}]
        lappend blocked [list $riser_centre vdd]
        set right [expr {$res_x + $res_half_length + $res_gap}]
    }
    set above [place_rows rows [dict create n $nmos_start p $pmos_start] $blocked]

    # Channel nets and their spans
    set spans {}
    foreach kind {n p} {
        foreach record [dict get $rows $kind] {
            foreach column [channel_columns $record [dict get $record x]] {
                lassign $column x net
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] x0 x1
                    dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
                } else {
                    dict set spans $net [list $x $x]
                }
            }
        }
    }
    # PMOS and NMOS stubs sharing a column need this many tracks between their ends
    set track_gap [expr {int(ceil(double($via + 2 * $via_end + $m1_space) / $track_pitch))}]
    lassign [assign_tracks $spans $above $track_gap] tracks track_count

    # Vertical plan, bottom to top
    set floor [expr {$ring_width + $ring_gap}]
    if {$resistor ne ""} {
        set res_y [expr {$ring_width + $res_gap + $res_half_width}]
        set floor [expr {$res_y + $res_half_width + $res_line_gap}]
    }
    set lift [far_overhang [dict get $rows n]]
    set nmos_y [expr {$floor + $lift}]
    if {$line_used(n)} {
        set line_n_y0 $floor
        set line_n_y1 [expr {$line_n_y0 + $line_width}]
        set nmos_y [expr {$line_n_y1 - 10 + $lift}]
    }
    set nmos_top [expr {$nmos_y + [channel_reach [dict get $rows n]]}]
    set nmos_ring_y1 [expr {$nmos_top + $ring_gap + $ring_width}]
    set track_y0 [expr {$nmos_top + $via / 2 + $via_end + $m1_space}]
    set track_last [expr {$track_y0 + ($track_count - 1) * $track_pitch}]
    set pmos_ring_y0 [expr {$nmos_ring_y1 + $ring_gap + $well_margin}]
    set pmos_height [channel_reach [dict get $rows p]]
    set pmos_bottom [expr {max($pmos_ring_y0 + $ring_width + $ring_gap,
                               $track_last + $via / 2 + $via_end + $m1_space)}]
    set pmos_ring_y0 [expr {$pmos_bottom - $ring_gap - $ring_width}]
    set pmos_y [expr {$pmos_bottom + $pmos_height}]
    set lift [far_overhang [dict get $rows p]]
    set pmos_top [expr {$pmos_y + $lift}]
    if {$line_used(p)} {
        set line_p_y0 [expr {$pmos_y + $lift - 10}]
        set line_p_y1 [expr {$line_p_y0 + $line_width}]
        set pmos_top $line_p_y1
    }
    foreach record [dict get $rows p] {
        set geometry [dict get $record geometry]
        set diff_y1 [lindex [dict get $geometry diff] 3]
        set pmos_top [expr {max($pmos_top, $pmos_y + [lindex [dict get $geometry poly] 3] - $diff_y1)}]
    }
    set pmos_ring_y1 [expr {$pmos_top + $ring_gap + $ring_width}]

    # Right edge
    foreach kind {n p} {
        set margin [expr {$kind eq "n" ? 0 : $well_margin}]
        foreach record [dict get $rows $kind] {
            foreach layer {diff poly m1} {
                set edge [expr {[dict get $record x] + [lindex [dict get $record extent_$layer] 1]}]
                set right [expr {max($right, $edge + $ring_gap + $margin)}]
            }
        }
    }
    dict for {net span} $spans {
        set right [expr {max($right, [lindex $span 1] + $ring_gap)}]
    }
    set width [expr {$right + $ring_width}]

    # Devices
    foreach kind {n p} {
        foreach record [dict get $rows $kind] {
            set diff [dict get $record geometry diff]
            if {$kind eq "n"} {
                set y [expr {$nmos_y - [lindex $diff 1]}]
            } else {
                set y [expr {$pmos_y - [lindex $diff 3]}]
            }
            place_cell [dict get $record cell] [dict get $record instance] [dict get $record x] $y
        }
    }
    if {$resistor ne ""} {
        place_cell $res_cell $res_instance $res_x $res_y 90
    }

    # Wiring of each device: rail vias, far line stubs, channel stubs
    set half_stub [expr {$m1_stub / 2}]
    set half_via [expr {$via / 2}]
    set line_span(n) {}
    set line_span(p) {}
    foreach kind {n p} {
        foreach record [dict get $rows $kind] {
            set x [dict get $record x]
            set geometry [dict get $record geometry]
            set diff [dict get $record geometry diff]
            if {$kind eq "n"} {
                set dy [expr {$nmos_y - [lindex $diff 1]}]
                set sign 1
            } else {
                set dy [expr {$pmos_y - [lindex $diff 3]}]
                set sign -1
            }
            lassign [pad_sides $record] channel_pad far_pad
            foreach column [dict get $record columns] {
                lassign $column type side net offset
                set cx [expr {$x + $offset}]
                if {$side ne "gate"} {
                    lassign [stripe_box $geometry $side] sx0 sy0 sx1 sy1
                    set sx0 [expr {$x + $sx0}]
                    set sx1 [expr {$x + $sx1}]
                    set sy0 [expr {$dy + $sy0}]
                    set sy1 [expr {$dy + $sy1}]
                    # stripe ends facing the channel and the far line
                    if {$kind eq "n"} {
                        set near_end $sy1
                        set far_end $sy0
                    } else {
                        set near_end $sy0
                        set far_end $sy1
                    }
                }
                switch $type {
                    rail {
                        if {$kind eq "n"} {
                            set vy0 [expr {$nmos_y + $rail_low}]
                        } else {
                            set vy0 [expr {$pmos_y - $rail_high}]
                        }
                        draw_via_pad $cx $vy0
                    }
                    channel {
                        set track_y [expr {$track_y0 + [dict get $tracks $net] * $track_pitch}]
                        if {$side eq "gate"} {
                            lassign $channel_pad px0 py0 px1 py1
                            set start [expr {$kind eq "n" ? $dy + $py0 : $dy + $py1}]
                        } else {
                            set start [expr {$near_end - $sign * $jog_bar}]
                            paint_box m1 [expr {min($sx0, $cx - $half_stub)}] $start \
                                         [expr {max($sx1, $cx + $half_stub)}] $near_end
                        }
                        paint_box m1 [expr {$cx - $half_stub}] $start [expr {$cx + $half_stub}] \
                                     [expr {$track_y + $sign * ($half_via + $via_end)}]
                        paint_box via1 [expr {$cx - $half_via}] [expr {$track_y - $half_via}] \
                                       [expr {$cx + $half_via}] [expr {$track_y + $half_via}]
                    }
                    far {
                        if {$kind eq "n"} {
                            set line_edge [expr {$line_n_y1 - 10}]
                        } else {
                            set line_edge [expr {$line_p_y0 + 10}]
                        }
                        set start [expr {$far_end + $sign * $jog_bar}]
                        paint_box m1 [expr {min($sx0, $cx - $half_stub)}] $far_end \
                                     [expr {max($sx1, $cx + $half_stub)}] $start
                        paint_box m1 [expr {$cx - $half_stub}] $start [expr {$cx + $half_stub}] $line_edge
                        lappend line_span($kind) [expr {$cx - $half_stub}] [expr {$cx + $half_stub}]
                    }
                }
            }
            set comb [dict get $record comb]
            if {[llength $comb] > 0} {
                set xs {}
                foreach s $comb {
                    lassign [stripe_box $geometry $s] sx0 sy0 sx1 sy1
                    lappend xs [expr {$x + $sx0}] [expr {$x + $sx1}]
                    if {$kind eq "n"} {
                        set end [expr {$dy + $sy1}]
                    } else {
                        set end [expr {$dy + $sy0}]
                    }
                    set reach [expr {$end + $sign * ($comb_gap + $jog_bar)}]
                    paint_box m1 [expr {$x + $sx0}] $end [expr {$x + $sx1}] $reach
                }
                paint_box m1 [tcl::mathfunc::min {*}$xs] [expr {$reach - $sign * $jog_bar}] \
                             [tcl::mathfunc::max {*}$xs] $reach
            }
            if {[dict get $record far_gate]} {
                lassign $far_pad px0 py0 px1 py1
                if {$kind eq "n"} {
                    paint_box m1 [expr {$x + $px0}] [expr {$line_n_y1 - 10}] [expr {$x + $px1}] [expr {$dy + $py0 + 10}]
                } else {
                    paint_box m1 [expr {$x + $px0}] [expr {$dy + $py1 - 10}] [expr {$x + $px1}] [expr {$line_p_y0 + 10}]
                }
                lappend line_span($kind) [expr {$x + $px0}] [expr {$x + $px1}]
            }
        }
    }

    # li jumpers
    foreach jumper [dict get $rows jumpers] {
        lassign $jumper kind left_index right_index
        set row [dict get $rows $kind]
        set a [lindex $row $left_index]
        set b [lindex $row $right_index]
        lassign [stripe_box [dict get $a geometry] right] ax0 ay0 ax1 ay1
        lassign [stripe_box [dict get $b geometry] left] bx0 by0 bx1 by1
        set jx0 [expr {[dict get $a x] + ($ax0 + $ax1) / 2}]
        set jx1 [expr {[dict get $b x] + ($bx0 + $bx1) / 2}]
        if {$kind eq "n"} {
            paint_box li $jx0 [expr {$nmos_y + $jumper_low}] $jx1 [expr {$nmos_y + $jumper_high}]
        } else {
            paint_box li $jx0 [expr {$pmos_y - $jumper_high}] $jx1 [expr {$pmos_y - $jumper_low}]
        }
    }

    # Resistor ends: vbn onto the NMOS line, vdd up to the PMOS ring
    if {$resistor ne ""} {
        set connector_x1 [expr {$res_x + $res_pad_end}]
        set connector_x0 [expr {$connector_x1 - $m1_stub}]
        paint_box m1 $connector_x0 [expr {$res_y - $res_pad_half_width}] $connector_x1 [expr {$line_n_y0 + 10}]
        lappend line_span(n) $connector_x0 $connector_x1
        set ring_core_y0 [expr {$pmos_ring_y0 + ($ring_width - $ring_core) / 2}]
        paint_box m1 $riser_x0 [expr {$res_y - $res_pad_half_width}] $riser_x1 [expr {$ring_core_y0 + $ring_core + 12}]
        paint_box mcon [expr {$riser_centre - $mcon / 2}] $ring_core_y0 [expr {$riser_centre + $mcon / 2}] \
            [expr {$ring_core_y0 + $ring_core}]
    }

    # Bias lines
    if {$line_used(n)} {
        paint_box m1 [tcl::mathfunc::min {*}$line_span(n)] $line_n_y0 [tcl::mathfunc::max {*}$line_span(n)] $line_n_y1
    }
    if {$line_used(p)} {
        paint_box m1 [tcl::mathfunc::min {*}$line_span(p)] $line_p_y0 [tcl::mathfunc::max {*}$line_span(p)] $line_p_y1
    }

    # Channel tracks
    dict for {net span} $spans {
        lassign $span x0 x1
        set track_y [expr {$track_y0 + [dict get $tracks $net] * $track_pitch}]
        paint_box m2 [expr {$x0 - $half_stub - $via_end}] [expr {$track_y - $half_via}] \
                     [expr {$x1 + $half_stub + $via_end}] [expr {$track_y + $half_via}]
    }

    # Rings, well and rails
    draw_nmos_ring 0 0 $width $nmos_ring_y1
    set pmos_ring_x1 [expr {$width - $well_margin}]
    draw_pmos_ring $well_margin $pmos_ring_y0 $pmos_ring_x1 $pmos_ring_y1
    paint_box nwell 0 [expr {$pmos_ring_y0 - $well_margin}] $width [expr {$pmos_ring_y1 + $well_margin}]
    set vss_y0 [expr {$nmos_y + $rail_low}]
    draw_rail [expr {($ring_width - $via) / 2}] [expr {$width - ($ring_width - $via) / 2}] \
        $vss_y0 [expr {$vss_y0 + $via}] 0 $width
    set vdd_y0 [expr {$pmos_y - $rail_high}]
    draw_rail [expr {$well_margin + ($ring_width - $via) / 2}] \
        [expr {$pmos_ring_x1 - ($ring_width - $via) / 2}] \
        $vdd_y0 [expr {$vdd_y0 + $via}] $well_margin $pmos_ring_x1

    # Pins, in the schematic's port order
    set port_index 0
    dict for {net kind} $ports {
        lassign $kind class use
        switch -- $use {
            power {
                set x [expr {$width / 2}]
                set y [expr {$vdd_y0 + $half_via}]
            }
            ground {
                set x [expr {$width / 2}]
                set y [expr {$vss_y0 + $half_via}]
            }
            default {
                set x [lindex [dict get $spans $net] 0]
                set y [expr {$track_y0 + [dict get $tracks $net] * $track_pitch}]
            }
        }
        draw_label $net $x $y m2 [incr port_index] $class $use
    }

    set height [expr {$pmos_ring_y1 + $well_margin}]
    puts [format "$block: %.3f x %.3f um, %.1f um2, %d tracks" [expr {$width * 0.005}] \
        [expr {$height * 0.005}] [expr {$width * $height * 0.005 * 0.005}] $track_count]
}

# Magic views, GDS and LEF of the drawn block. Cells of earlier builds would linger beside
# the new ones, and the start-up cell has no name.
proc write_block {block build_dir} {
    file mkdir $build_dir
    foreach stale [glob -nocomplain -directory $build_dir *.mag] {
        file delete $stale
    }
    cellname delete (UNNAMED)
    cd $build_dir
    select top cell
    writeall force
    gds write $block.gds
    lef write $block.lef
}

# A block's whole layout from its groups. Another sizes file's netlist and build folder may be
# given in the environment (LAYOUT_NETLIST, LAYOUT_BUILD).
proc lay_out {groups netlist build_dir resistor} {
    global env
    if {[info exists env(LAYOUT_NETLIST)]} { set netlist $env(LAYOUT_NETLIST) }
    if {[info exists env(LAYOUT_BUILD)]} { set build_dir $env(LAYOUT_BUILD) }
    lassign [row_order $groups] nmos_order pmos_order
    draw_block ro_steal5 $netlist $nmos_order $pmos_order $resistor
    write_block ro_steal5 $build_dir
}
