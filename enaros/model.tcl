# Period jitter predicted from each edge's white noise, net current and time to threshold

namespace eval model {}

# sigma_c2 (s): the noise density over twice the squared net current at threshold
proc model::sigma_c2 {density current} {
    foreach {name value} [list density $density current $current] {
        if {![string is double -strict $value]} {
            error "model: $name '$value' is not a number"
        }
    }
    if {$current == 0} {
        error "model: no net current at threshold, so the edge never crosses"
    }
    return [expr {$density / (2.0 * $current * $current)}]
}

# Last-passage-time variance of one edge (s2): 2 sigma_c2^2 + theta sigma_c2
proc model::edge_variance {sigma_c2 theta} {
    set variance [expr {2.0 * $sigma_c2 * $sigma_c2 + $theta * $sigma_c2}]
    if {$variance < 0} {
        error "model: negative edge variance [format %.3g $variance] s2 (sigma_c2 [format %.3g $sigma_c2] s, theta [format %.3g $theta] s)"
    }
    return $variance
}

# Each edge of one period as a dict {stage edge density current theta}; the period
# variance is their sum, since the ten edges of a period are independent
proc model::period_jitter {edges} {
    if {[llength $edges] == 0} {
        error "model: no edges to sum"
    }
    set total 0.0
    foreach edge $edges {
        foreach key {stage edge density current theta} {
            if {![dict exists $edge $key]} {
                error "model: an edge lacks its $key"
            }
        }
        set sigma [model::sigma_c2 [dict get $edge density] [dict get $edge current]]
        set total [expr {$total + [model::edge_variance $sigma [dict get $edge theta]]}]
    }
    return [expr {sqrt($total)}]
}
