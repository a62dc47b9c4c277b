# ro_inv5: the plain inverter style on SKY130, sized by hand (doc/styles.md)
set sizes {
    l_ring 1.3
    w_n    0.42
    w_p    0.42
}
