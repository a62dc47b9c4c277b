* osc: frequency, duty cycle and supply current of ro_steal5
xdut en out vdd 0 ro_steal5
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
cload out 0 20f

.control
* noiseless transient, 20 periods after 0.2 us; 0.8 us reaches down to 35 MHz.
* A 200 ps step cap moved frequency 0.2 % against 100 ps on the extracted cell at tt.
tran 200p 0.8u
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_first when v(out)=$&half rise=1 td=200n
meas tran t_last when v(out)=$&half rise=21 td=200n
meas tran t_fall when v(out)=$&half fall=1 td=$&t_first
meas tran i_mean avg i(vdd) from=$&t_first to=$&t_last
let period = (t_last - t_first) / 20
let freq_mhz = 1e-6 / period
let duty_pct = 100 * (t_fall - t_first) / period
let idd_ua = -1e6 * i_mean
print freq_mhz duty_pct idd_ua
.endc
.end
