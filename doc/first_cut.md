# ro_steal5: the first cut on SKY130

The first `ro_steal5` is sized by hand. It is the starting point of the sizing search and a candidate for the hand-sized reference. The sizes are in `blocks/ro_steal5/sizes.sky130.tcl`, the stage template in `styles/stealing.tcl`, and `make netlist` renders the schematic netlist from the two.

## How a stage works

Each stage is a main inverter starved on both sides. The starving PMOS (`xmps`) sets the charging current of the rising edge and the starving NMOS (`xmns`) that of the falling edge. Both mirror the bias branch and both take their width from `w_starve` (the PMOS at `p_ratio` times it), so the frequency follows that one size.

On a rising edge the stealing switch `xmsw` turns on just before the output reaches the next stage's threshold and takes part of the charging current away. The stolen current flows through `xmlim`, an NMOS mirrored from the bias like the starving devices, so it is a fixed share of the charging current at every corner and temperature. With `steal_ratio = 0.45` the switch takes 0.45 x 1.68 / 2.0 = 0.38 of the bias current against 1.5 x 1.68 / 4.0 = 0.63 for the charging PMOS, about 60 %. The output then crosses the threshold at about 40 % of its normal slew, which is where the jitter comes from.

The rising-edge control path times the start of that plateau. A starved inverter (`xmcs`, `xmcp`, `xmcn`) followed by two inverters gives `vcp`, a copy of the stage's intended output that rises a little before the output itself. The falling-edge control path ends the plateau. It inverts the next stage's first control node `a` (which falls as soon as this stage's output crosses the next stage's threshold) into `vg`, and `vg` closes the transmission gate `xmtp`/`xmtn` and pulls `vc` low through `xmpd`. The window is therefore open from shortly before the threshold crossing until shortly after it.

| Device | Role | W / L (um) |
|---|---|---|
| xmps, xmns | starving PMOS and NMOS | 2.52 / 0.5, 1.68 / 0.5 |
| xmp, xmn | main inverter | 1.0 / 0.15, 0.5 / 0.15 |
| xmsw, xmlim | stealing switch and its limiter | 0.42 / 0.15, 0.755 / 0.5 |
| xmcs, xmcp, xmcn | starved control inverter | 1.68 / 0.15, 0.42 / 0.15, 0.42 / 0.15 |
| xmbp/xmbn, xmvp/xmvn | two control inverters | 0.42 / 0.15 each |
| xmgp/xmgn | window inverter | 0.42 / 0.15 |
| xmtp, xmtn, xmpd | transmission gate and pull-down of `vc` | 0.42 / 0.15 each |

## Why these sizes

The bias is a `res_xhigh_po` resistor of 0.35 by 34 um (about 250 kOhm) into a diode NMOS of 2 / 0.5 um, mirrored to a diode PMOS of 4 / 0.5 um. That gives 4.4 uA in each branch at typical, 8.8 uA in all, which is also the disabled supply current. The bias devices are made wide so that every mirrored device can stay at or above the kit's 0.42 um minimum width while carrying less than the bias current. The starving devices use L = 0.5 um, so their current follows the mirror ratio and does not move much with the drain voltage.

The window inverter's input took two tries. The plan's input, the previous stage's input, keeps the window open through the whole high phase of the output (worked by hand, not simulated), so every stage would draw its stolen current for half a period. A first simulation with the next stage's output as the input showed the stage ahead of the NAND stealing at rest, with `vc` at vdd and en low, because the NAND forces that next stage high as well. Taking the next stage's first control node `a` closes the window right after the crossing, and `a` is low whenever this stage rests high, enabled or not. With a PMOS pass device alone `vc` floated slightly below ground after each window, so the pass device is a transmission gate.

The control starving PMOS at L = 0.5 um needed about four times the main starving width to open the window before the crossing. At L = 0.15 um it needs 1.68 um. Its current then tracks the bias less closely, but the window only has to open somewhere before the crossing, and it did at all eight corners tried (typical, the five CI corners, fast at 125 C and 1.98 V with low passives, slow at -40 C and 1.62 V with high passives).

The main inverter is kept small (1.0 and 0.5 um) because its gates load the previous stage. The falling edge is faster than the rising one (1.68 / 2.0 of the bias current against 0.63, and no plateau), so the NAND and the stage thresholds sit low, near 0.6 V.

The buffer starts with a copy of a stage's starved main inverter, so it switches where the ring does. Its second inverter is skewed (2.1 / 0.42 um) to pull the buffered duty cycle from 56 % to 54 %, and the third drives the 20 fF load.

## Figures on the schematic

From `signoff sim signoff/ro_steal5_sky130.toml osc --schematic --samples 0` and the same for `startup`, before layout. The figures on the extracted layout are in the README.

| Corner | freq_mhz | duty_pct | idd_ua | idd_off_ua | cycles |
|---|---|---|---|---|---|
| tt | 67.9 | 54.4 | 24.9 | 8.78 | 1 |
| ss_hot | 55.8 | 53.9 | 18.4 | 6.74 | 1 |
| ff_cold | 79.5 | 55.2 | 37.0 | 11.7 | 1 |
| sf | 71.6 | 54.9 | 25.6 | 9.03 | 1 |
| fs | 64.7 | 53.7 | 24.3 | 8.54 | 1 |
| ff_cold_rhigh | 59.2 | 54.5 | 29.4 | 8.80 | 1 |

Every node of every stage sat within 0.013 % of vdd of a rail, both with en held low and 100 ns after a running ring was stopped.
