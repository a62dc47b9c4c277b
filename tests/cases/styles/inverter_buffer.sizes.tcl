# inverter sizes that set the buffer's second PMOS apart from the style's rule
set sizes {
    l_ring   1.3
    w_n      0.42
    w_p      0.42
    w_buf2_p 0.84
}
