* one ro_steal5 stage swept on its own, biased from a disabled block
xbias en out vdd 0 ro_steal5
vdd vdd 0 {vdd}
ven en 0 0
cload out 0 20f
vin in 0 0
xone in one xbias.vbp xbias.vbn vdd 0 ro_steal5_stage
* the switch held off, as the window bench holds it
rclamp xone.vc 0 1
.option klu
.control
set num_threads=1
op
let supply = v(vdd)
set rail = "$&supply"
save v(in) v(one)
dc vin 0 $rail 5m
meas dc threshold when v(one)=v(in)
let threshold_mv = 1000 * threshold
print threshold_mv
.endc
.end
