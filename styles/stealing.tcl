# Current-stealing delay cell and the ring, bias and buffer around it

namespace eval stealing {}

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

set stealing::inverter {xmp out in p1 vdd $pmos w=${w_main_p} l=${l_min}
xmn out in n1 vss $nmos w=${w_main_n} l=${l_min}
}

set stealing::nand {xmp out in p1 vdd $pmos w=${w_main_p} l=${l_min}
xmpe out en p1 vdd $pmos w=${w_main_p} l=${l_min}
xmne out en ne vss $nmos w=${w_main_n} l=${l_min}
xmn ne in n1 vss $nmos w=${w_main_n} l=${l_min}
}

# The ring. The bias runs while en is low, so the NAND's fixed output settles every node at a rail.
set stealing::ring {
.subckt ${cell} en out vdd vss
xstage1 ring5 en ring1 vbp vbn vdd vss ${cell}_stage_en
xstage2 ring1 ring2 vbp vbn vdd vss ${cell}_stage
xstage3 ring2 ring3 vbp vbn vdd vss ${cell}_stage
xstage4 ring3 ring4 vbp vbn vdd vss ${cell}_stage
xstage5 ring4 ring5 vbp vbn vdd vss ${cell}_stage

* bias: xhigh resistor into a diode NMOS, mirrored to the PMOS side. The bias devices are
* longer than the starving devices, because their mismatch moves every stage at once.
xrbias vdd vbn vss $resistor l=${r_length}
xmbd vbn vbn vss vss $nmos w=${w_bias_n} l=${l_bias}
xmbm vbp vbn vss vss $nmos w=${w_bias_n} l=${l_bias}
xmbp vbp vbp vdd vdd $pmos w=${w_bias_p} l=${l_bias}

* buffer: the first inverter copies a stage's starved main inverter, so its threshold is the ring's
xmos1 o1 vbp vdd vdd $pmos w=${w_starve_p} l=${l_starve}
xmo1p buf1 ring5 o1 vdd $pmos w=${w_main_p} l=${l_min}
xmo1n buf1 ring5 o2 vss $nmos w=${w_main_n} l=${l_min}
xmos2 o2 vbn vss vss $nmos w=${w_starve} l=${l_starve}
xmo2p buf2 buf1 vdd vdd $pmos w=${w_buf2_p} l=${l_min}
xmo2n buf2 buf1 vss vss $nmos w=${w_buf2_n} l=${l_min}
xmo3p out buf2 vdd vdd $pmos w=${w_buf3_p} l=${l_min}
xmo3n out buf2 vss vss $nmos w=${w_buf3_n} l=${l_min}
.ends
}

# Netlist text of a whole block from a kit and a sizes dict
proc stealing::render {kit sizes cell} {
    dict for {key value} $kit { set $key $value }
    dict for {key value} $sizes { set $key $value }
    set w_starve_p [snap [expr {$p_ratio * $w_starve}] $grid]
    set w_limit [snap [expr {$steal_ratio * $w_starve}] $grid]
    set w_ctl_starve [snap [expr {$ctl_ratio * $w_starve}] $grid]
    set main [subst -nocommands $stealing::inverter]
    set suffix ""
    set enport ""
    set text [subst -nocommands $stealing::stage]
    set main [subst -nocommands $stealing::nand]
    set suffix _en
    set enport "en "
    append text [subst -nocommands $stealing::stage]
    append text [subst -nocommands $stealing::ring]
    return $text
}

proc stealing::snap {value grid} {
    set steps [expr {round($value / $grid)}]
    return [format %.3f [expr {$steps * $grid}]]
}
