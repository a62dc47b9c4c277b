* window: steal window of each ro_steal5 stage against the next stage's threshold (post: enaros/window.tcl)
xdut en out vdd 0 ro_steal5
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
cload out 0 20f

* forcing resistors for the threshold sweeps, open in the transient
vforce force 0 0
rforce1 force xdut.ring1 1e12
rforce2 force xdut.ring2 1e12
rforce3 force xdut.ring3 1e12
rforce4 force xdut.ring4 1e12
rforce5 force xdut.ring5 1e12

* The stealing switches are held off during the sweeps, as a stage's own switch is while its
* output falls through the threshold being measured. With the first cut's control path free, a stage
* and the next one's control node formed a latch near the threshold and the sweep hopped between
* its two states.
rclamp1 xdut.xstage1.vc 0 1e12
rclamp2 xdut.xstage2.vc 0 1e12
rclamp3 xdut.xstage3.vc 0 1e12
rclamp4 xdut.xstage4.vc 0 1e12
rclamp5 xdut.xstage5.vc 0 1e12
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)
save v(xdut.xstage1.vc) v(xdut.xstage2.vc) v(xdut.xstage3.vc) v(xdut.xstage4.vc) v(xdut.xstage5.vc)

* run in 50 ns steps until ring1 has risen 8 times: 3 rises to settle, then 5 periods.
* Rises are counted at 90 % of the supply, so a kickback near vdd/2 is not counted twice.
* The step is held to 20 ps because the margins hang on where vc crosses vdd/2 within a
* few ps. At 200 ps they were up to 21 mV off a 5 ps run, at 20 ps up to 2 mV.
stop when time > 50n
tran 200p 1.5u 0 20p
let needed = 8
let tnext = 50n
let supply = v(vdd)[0]
let full = 0.9 * supply
repeat 30
  let points = length(time)
  let high = v(xdut.ring1) gt full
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
delete all

if rises lt needed
  echo "window: ring1 rose $&rises times in 1.5 us, too few to measure the window; no transient written"
else
  wrdata tran.txt v(vdd) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5) v(xdut.xstage1.vc) v(xdut.xstage2.vc) v(xdut.xstage3.vc) v(xdut.xstage4.vc) v(xdut.xstage5.vc)
end

* Thresholds, with the windows held shut. Stages 2 to 5 are swept with en low, so that the NAND
* holds ring1 high whatever ring5 does. With en high its current into a forced ring1 flipped by
* about 27 uA right at stage 2's threshold, and the drop on the extracted rails moved vbn enough
* to give three crossings. Stage 1 needs en high. The supply goes into a shell variable because
* each sweep opens a plot of its own.
set rail = "$&supply"
save v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)
alter @ven[pwl] = [ 0 0 1n 0 ]
alter rclamp1 = 1
alter rclamp2 = 1
alter rclamp3 = 1
alter rclamp4 = 1
alter rclamp5 = 1

* stages 2 and 4
alter rforce1 = 1
alter rforce3 = 1
dc vforce 0 $rail 5m
wrdata sweep13.txt v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)
alter rforce1 = 1e12
alter rforce3 = 1e12

* stages 3 and 5
alter rforce2 = 1
alter rforce4 = 1
dc vforce 0 $rail 5m
wrdata sweep24.txt v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)
alter rforce2 = 1e12
alter rforce4 = 1e12

* stage 1, the NAND
alter @ven[pwl] = [ 0 $rail 1n $rail ]
alter rforce5 = 1
dc vforce 0 $rail 5m
wrdata sweep5.txt v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)
.endc
.end
