# the reference's free sizes with w_gate, a size the stealing style does not have, under the kit's least width
set sizes {
    w_starve    1.1
    l_starve    0.5
    steal_ratio 0.381818
    w_gate      0.3
}
