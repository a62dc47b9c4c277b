* osc: frequency, duty cycle and supply current of ro_steal5
xdut en out vdd 0 ro_steal5
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
cload out 0 20f
.option klu

.control
set num_threads=1
save v(out) v(vdd) i(vdd)

* run in 50 ns steps until out has risen 13 times: 2 periods to settle, then 10 measured
* A ring too slow for that stops at 1.5 us and is measured over the periods it has,
* so a ring below 20 MHz fails the frequency row on its value.
stop when time > 150n
tran 200p 1.5u
let needed = 13
let settle = 2
let tnext = 150n
let supply = v(vdd)[0]
let half = supply / 2
repeat 28
  let points = length(time)
  let high = v(out) gt half
  let rising = (high[1, points - 1] - high[0, points - 2]) gt 0
  let rises = mean(rising) * length(rising)
  if rises ge needed or tnext ge 1.5u
    break
  end
  delete all
  let tnext = tnext + 50n
  stop when time > $&tnext
  resume
end

let first = settle + 1
let last = rises
if last gt needed
  let last = needed
end
let periods = last - first
if periods lt 1
  echo "osc: out rose $&rises times in 1.5 us, too few to measure a period after settling"
else
  meas tran t_first when v(out)=$&half rise=$&first
  meas tran t_last when v(out)=$&half rise=$&last
  meas tran i_mean avg i(vdd) from=$&t_first to=$&t_last

  * duty cycle of each measured period, averaged
  let duty_sum = 0
  let k = first
  while k lt last
    let next = k + 1
    meas tran t_rise when v(out)=$&half rise=$&k
    meas tran t_next when v(out)=$&half rise=$&next
    meas tran t_fall when v(out)=$&half fall=1 td=$&t_rise
    let duty_sum = duty_sum + (t_fall - t_rise) / (t_next - t_rise)
    let k = next
  end

  let freq_mhz = 1e-6 * periods / (t_last - t_first)
  let duty_pct = 100 * duty_sum / periods
  let idd_ua = -1e6 * i_mean
  print freq_mhz duty_pct idd_ua periods
end
.endc
.end
