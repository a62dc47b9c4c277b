# starved sizes whose PMOS ratio snaps the starving PMOS to no width
set sizes {
    w_starve 1.8
    l_starve 0.5
    w_main_n 0.42
    p_ratio  0.0001
}
