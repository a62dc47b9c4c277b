# Current-stealing delay cell: ro_steal5's stage, a starved main inverter whose rising output
# loses part of its charging current to a switch while it passes the next stage's threshold

source [file join [file dirname [file normalize [info script]]] shared.tcl]

namespace eval stealing {
    # The sizes that the search varies: the starving width and length, which set the charging
    # current against the bias, and the stolen share of it
    variable free {w_starve l_starve steal_ratio}
    # Every other size keeps ro_steal5's hand size (doc/first_cut.md). Both starving devices take
    # their width from w_starve, the PMOS at p_ratio times it, and no bias device does (rule R1);
    # the limiter and the opening path's starving device follow it at steal_ratio and ctl_ratio.
    variable rules {
        l_min 0.15  p_ratio 1.5  w_main_n 1.25  w_main_p 2.5  w_switch 0.42  ctl_ratio 1.5
        w_ctl_p 1.0  w_logic_n 0.42  w_logic_p 0.42  w_detect_p 2.0  w_detect_n 0.42
        l_detect_n 2.0  l_release 0.5  r_length 39  l_bias 1.5  w_bias_n 3.0  w_bias_p 7.5
        w_buf2_n 0.42  w_buf2_p 0.84  w_buf3_n 0.84  w_buf3_p 1.68
    }
    # 6 x 3 x 4 = 72 points
    variable grid {
        w_starve    {1.0 1.5 2.2 3.0 4.4 6.0}
        l_starve    {0.5 1.0 2.0}
        steal_ratio {0.2 0.3 0.45 0.6}
    }
}

# One stage. The enable stage swaps the main inverter for a NAND, whose
# enable device sits at the output so that the inner node rests at vss when disabled.
set stealing::stage {
.subckt ${cell}_stage${suffix} in ${enport}out vbp vbn vdd vss
* main path, starved on both edges
xmps p1 vbp vdd vdd $pmos w=${w_starve_p} l=${l_starve}
${main}xmns n1 vbn vss vss $nmos w=${w_starve} l=${l_starve}

* stealing switch, its current held to a fixed share of the charging current
xmsw out vc st vss $nmos w=${w_switch} l=${l_min}
xmlim st vbn vss vss $nmos w=${w_limit} l=${l_starve}

* opening: a starved inverter of in, so the window opens a bias-tracked time into the edge
xmcs p2 vbp vdd vdd $pmos w=${w_ctl_starve} l=${l_starve}
xmcp a in p2 vdd $pmos w=${w_ctl_p} l=${l_min}
xmcn a in vss vss $nmos w=${w_logic_n} l=${l_min}

* closing: an inverter on out whose threshold sits above the next stage's
xmhp high out vdd vdd $pmos w=${w_detect_p} l=${l_min}
xmhn high out vss vss $nmos w=${w_detect_n} l=${l_detect_n}
xmgp vg high vdd vdd $pmos w=${w_logic_p} l=${l_min}
xmgn vg high vss vss $nmos w=${w_logic_n} l=${l_min}

* a reaches vc through the gate while out is below the detector's threshold. The pull-down
* is long to keep it weak. vc still falls in about 0.25 ns, and its kick on out stays under 10 mV.
xmtp vc vg a vdd $pmos w=${w_logic_p} l=${l_min}
xmtn vc high a vss $nmos w=${w_logic_n} l=${l_min}
xmpd vc vg vss vss $nmos w=${w_logic_n} l=${l_release}
.ends
}

# Netlist text of a whole block from a kit and the sizes of a sizes file
proc stealing::render {kit given cell} {
    dict for {key value} $kit { set $key $value }
    dict for {key value} [shared::sizes stealing $given] { set $key $value }
    set w_starve_p [shared::snap [expr {$p_ratio * $w_starve}] $grid]
    set w_limit [shared::snap [expr {$steal_ratio * $w_starve}] $grid]
    set w_ctl_starve [shared::snap [expr {$ctl_ratio * $w_starve}] $grid]
    return [shared::starved_block $stealing::stage [shared::values]]
}
