# inverter sizes with w_starve, a size the inverter style does not have
set sizes {
    l_ring   1.5
    w_n      0.42
    w_p      1.26
    w_starve 1.0
}
