# inverter sizes without the free size w_p
set sizes {
    l_ring 1.5
    w_n    0.42
}
