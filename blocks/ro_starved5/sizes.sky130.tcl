# ro_starved5: the current-starved style on SKY130, sized by hand (doc/styles.md)
set sizes {
    w_starve 1.8
    l_starve 0.5
    w_main_n 0.42
}
