# the reference's free sizes with w_main_n under the kit's least width of 0.42 um
set sizes {
    w_starve    1.1
    l_starve    0.5
    steal_ratio 0.381818
    w_main_n    0.3
}
