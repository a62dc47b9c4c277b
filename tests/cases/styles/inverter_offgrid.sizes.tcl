# inverter sizes with a PMOS width off the kit's 5 nm grid
set sizes {
    l_ring 1.3
    w_n    0.42
    w_p    0.4213
}
