# ro_steal5 first cut on SKY130, sized by hand (doc/first_cut.md)
set sizes {
    l_min        0.15
    l_starve     0.5
    w_starve     4.4
    p_ratio      1.5
    w_main_n     1.25
    w_main_p     2.5
    w_switch     0.42
    steal_ratio  0.3
    ctl_ratio    1.5
    w_ctl_p      1.0
    w_logic_n    0.42
    w_logic_p    0.42
    w_detect_p   2.0
    w_detect_n   0.42
    l_detect_n   2.0
    l_release    0.5
    r_length     39
    l_bias       1.5
    w_bias_n     3.0
    w_bias_p     7.5
    w_buf2_n     0.42
    w_buf2_p     0.84
    w_buf3_n     0.84
    w_buf3_p     1.68
}
