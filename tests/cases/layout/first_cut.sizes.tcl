# The first cut's sizes (2026-12-23) on the present stage template. The closing detector,
# the release pull-down and l_bias did not exist then; they take the present values, and the
# bias devices the starving length that they had.
set sizes {
    l_min        0.15
    l_starve     0.5
    w_starve     1.68
    p_ratio      1.5
    w_main_n     0.5
    w_main_p     1.0
    w_switch     0.42
    steal_ratio  0.45
    ctl_ratio    1.0
    w_ctl_p      0.42
    w_logic_n    0.42
    w_logic_p    0.42
    w_detect_p   2.0
    w_detect_n   0.42
    l_detect_n   2.0
    l_release    0.5
    r_length     34
    l_bias       0.5
    w_bias_n     2.0
    w_bias_p     4.0
    w_buf2_n     0.42
    w_buf2_p     2.1
    w_buf3_n     0.84
    w_buf3_p     1.68
}
