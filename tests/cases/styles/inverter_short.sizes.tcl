# inverter sizes with a channel shorter than the kit allows
set sizes {
    l_ring 0.05
    w_n    0.42
    w_p    0.42
}
