# ro_steal5: the first cut on SKY130

The first `ro_steal5` is sized by hand. It is the starting point of the sizing search and a candidate for the hand-sized reference. The sizes are in `blocks/ro_steal5/sizes.sky130.tcl`, the stage template in `styles/stealing.tcl`, and `make netlist` renders the schematic netlist from the two.

## How a stage works

Each stage is a main inverter starved on both sides. The starving PMOS (`xmps`) sets the charging current of the rising edge and the starving NMOS (`xmns`) that of the falling edge. Both mirror the bias branch and both take their width from `w_starve` (the PMOS at `p_ratio` times it), so the frequency follows that one size.

On a rising edge the stealing switch `xmsw` turns on shortly before the output reaches the next stage's threshold and takes part of the charging current away. The stolen current flows through `xmlim`, an NMOS mirrored from the bias like the starving devices, so it follows the charging current over corners and temperature. By the mirror ratios the share is (0.3 / 1.0) / (1.5 / 2.0) = 0.4; the reviewer measured 0.44 to 0.66 in the running ring at the first sizes (design review V4). The output crosses the threshold at a fraction of its normal slew, which is where the jitter comes from.

The rising-edge control path times the start of that plateau. A starved inverter (`xmcs`, `xmcp`, `xmcn`) followed by two inverters gives `vcp`, a copy of the stage's intended output that rises a little before the output itself. The falling-edge control path ends the plateau. It inverts the next stage's first control node `a` (which falls as soon as this stage's output crosses the next stage's control threshold) into `vg`, and `vg` closes the transmission gate `xmtp`/`xmtn` and pulls `vc` low through `xmpd`.

| Device | Role | W / L (um) |
|---|---|---|
| xmps, xmns | starving PMOS and NMOS | 4.8 / 0.5, 3.2 / 0.5 |
| xmp, xmn | main inverter | 1.0 / 0.15, 0.5 / 0.15 |
| xmsw, xmlim | stealing switch and its limiter | 0.42 / 0.15, 0.96 / 0.5 |
| xmcs, xmcp, xmcn | starved control inverter | 6.4 / 0.15, 0.42 / 0.15, 0.42 / 0.15 |
| xmbp/xmbn, xmvp/xmvn | two control inverters | 0.42 / 0.15 each |
| xmgp/xmgn | window inverter | 0.42 / 0.15 |
| xmtp, xmtn, xmpd | transmission gate and pull-down of `vc` | 0.42 / 0.15 each |
| xrbias | bias resistor, res_xhigh_po | 0.35 / 34 |
| xmbd, xmbm, xmbp | bias diode, mirror, PMOS diode | 1.0 / 0.5, 1.0 / 0.5, 2.0 / 0.5 |

## Why these sizes

The bias is a 0.35 by 34 um xhigh resistor (about 250 kOhm) into a diode NMOS of 1 / 0.5 um, mirrored to a diode PMOS of 2 / 0.5 um: 4.2 uA in each branch at typical, 8.3 uA in all, which is also the disabled supply current. The starving devices use L = 0.5 um so that their current follows the mirror ratio.

The first sizes (`w_starve` 1.68 um, bias devices 2 and 4 um, control starving device 1.0 times `w_starve`) gave 68 MHz on the schematic but only 18 MHz on the extracted layout. The junction capacitance of the drawn diffusions (the schematic netlist has no diffusion areas) and about 8 fF of wiring on each ring node triple the node capacitance. The bias devices were halved, which doubles every mirror ratio, and `w_starve` went to 3.2 um, for about 3.5 times the stage currents. At that current the control path opened the window only after the crossing, so the control starving device went to 2.0 times `w_starve`, and the steal share came down to 0.4 of the mirror ratio so that the plateau keeps enough net current. These last choices were made from runs on the extracted layout at typical, with `signoff extract` and a copy of the osc deck.

The window inverter's input took two tries. The plan's input, the previous stage's input, keeps the window open through the whole high phase of the output (worked by hand, not simulated), so every stage would draw its stolen current for half a period. A first simulation with the next stage's output as the input showed the stage ahead of the NAND stealing at rest, with `vc` at vdd and en low, because the NAND forces that next stage high as well. Taking the next stage's first control node `a` closes the window right after the crossing, and `a` is low whenever this stage rests high, enabled or not. With a PMOS pass device alone `vc` floated slightly below ground after each window, so the pass device is a transmission gate.

The main inverter is kept small (1.0 and 0.5 um) because its gates load the previous stage. The buffer starts with a copy of a stage's starved main inverter, so it switches where the ring does. Its second inverter is skewed (2.1 / 0.42 um) to pull the buffered duty cycle down by about 2 points, and the third drives the 20 fF load.

## Known weaknesses

The review of these changes (rows V1 to V5 of `doc/design_review.rst`) found that the window is not tied to the next stage's threshold: at sf it closes just before the crossing and the turn-off kicks the output back, and at a slow cold crossing it opens after the crossing. The frequency and duty also spread widely under mismatch, from the single bias mirror. A layout-only change also moved the frequency: a buffer size of 1.26 instead of 2.1 um for `w_buf2_p`, which changed the placement, took the extracted ring at typical from 55.6 to 37.4 MHz. The cause was not isolated. All of these go to the resize in the sizing search.
