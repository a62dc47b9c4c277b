xdut en out vdd 0 ro_steal5
vdd vdd 0 {vdd}
.end
