# starved sizes with a width that is not a number
set sizes {
    w_starve 1.2u
    l_starve 0.5
    w_main_n 0.84
}
