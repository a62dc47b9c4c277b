# a sizes file that sets no sizes
set size {w_starve 1.2 l_starve 0.5 w_main_n 0.84}
