# Delay-cell styles

Enaros sizes three delay-cell styles on one ring. `styles/shared.tcl` holds what they share: five stages with stage 1 as the NAND for the enable, the resistor-referenced bias where a style has one, and the buffer, whose first inverter each style fills in with a copy of its own main inverter. Every style renders as the cell `ro_steal5`, so one set of benches and the specification's area row judge all three.

| Style | Stage | Sets the frequency | Block |
|---|---|---|---|
| inverter | a plain inverter with long channels, no bias | the devices' own drive into the next stage's gates and the wiring | `ro_inv5` |
| starved | a main inverter between a starving PMOS and NMOS mirrored from the bias | the starving current | `ro_starved5` |
| stealing | ro_steal5's stage, with a switch that takes part of the charging current inside a window | the starving current and the stolen share | `ro_steal5` |

Each study block was sized by hand to the same rows as ro_steal5: the frequency window of 20 to 200 MHz and at most 100 uA at every corner, 40 to 60 % duty, at least 5 ps of period jitter at tt, and the project's own rows (`signoff/project_sky130.toml`). The design targets are also ro_steal5's: 55 to 70 MHz, 40 uA or less and 47 to 53 % duty at tt, and 10 ps of jitter or more. Every size below was judged on the generator's extracted layout, with the osc bench at all eight corners and the jitter bench at tt, on scratch configurations that hold the block's layout (`signoff sim CONFIG osc` and `signoff sim CONFIG jitter --corner tt`, 2026-12-25, signoff 1.6c, the jitter cache emptied before each draw). The schematic runs too fast to size on: the layout's wiring and junctions add about as much to each node as the gates do.

## ro_starved5

The starved stage is ro_steal5's stage without the stealing switch, its limiter and the control path that opens and closes the window. Without the control path each ring node carries only the next main inverter's gates, two drains and its wiring, so the same starving current runs a much faster ring than in ro_steal5. The bias keeps ro_steal5's sizes (the 39 um xhigh resistor into 3.0 / 1.5 um mirrors, 7.5 / 1.5 um on the PMOS side), so the two styles share a current reference and its spread over the corners.

The main inverter is at the kit's narrowest NMOS, 0.42 um, with a PMOS twice as wide. It only switches, and every bit of width on it is gate load on the previous node. The frequency is then set by `w_starve` alone (rule R1: both starving devices take their width from it, the PMOS at 1.5 times, and no bias device does). At 0.5 um length the sweep gave:

| w_starve (um) | w_main_n (um) | tt (MHz) | ss_hot (MHz) | ff_hot_low (MHz, uA) | frequency_spread |
|---|---|---|---|---|---|
| 1.68 | 0.84 | 44.3 | 37.5 | 60.8, 37.3 | 3.8 % |
| 2.4 | 0.84 | 62.6 | 54.4 | 81.2, 43.8 | 3.2 % |
| 2.2 | 0.42 | 73.5 | 63.5 | 96.5, 43.2 | 2.6 % |
| 1.8 | 0.42 | 60.7 | 51.8 | 81.6, 39.5 | 4.4 % |

Those runs used an earlier device order of the layout script. The committed script (`blocks/ro_starved5/layout.tcl`) gives less wiring on the ring nodes, and the same sizes run at 68.1 MHz at tt, still inside the target. We kept 1.8 um, which mirrors 1.8 times the bias branch's current into each starving device. The frequency spread under mismatch (4.4 % at the sizes above, a stretch row of 5 %) comes from the small starving devices, and longer ones would trade area for it.

The falling edges carry most of the jitter, because the starving NMOS gives them about half the rising edges' net current. The schematic at a first guess of the sizes gave 37.8 ps (`doc/model.md`, section Other styles).

## ro_inv5

The inverter ring has no bias, and its frequency comes from the drive and the gate load of the devices themselves. Both follow the channel length: the drive goes as W/L and the gate load as W L, so a stage's delay grows about as L squared while the gates outweigh the wiring. A first guess at 4 um ran at 10 MHz on the schematic, and 1.3 to 1.5 um brings the extracted ring into the window.

The jitter is this style's difficulty. An edge's variance is theta S_i / (2 I_net^2), and S_i grows with the current, so at a fixed period the variance goes about as the node capacitance over the square of the current. The only ways to raise it are less capacitance and unequal edges. A balanced ring misses the jitter row:

| l_ring (um) | w_n (um) | w_p (um) | w_buf2_p (um) | tt (MHz) | duty at tt (%) | jitter drawn / predicted (ps) |
|---|---|---|---|---|---|---|
| 1.4 | 0.42 | 1.26 | 0.84 | 60.5 | 53.0 | 4.96 / 5.19 |
| 1.3 | 0.42 | 0.84 | 1.68 | 67.1 | 52.8 | 5.86 / 5.31 |
| 1.4 | 0.42 | 0.42 | 0.84 | 51.4 | 55.1 | 7.29 / 7.69 |
| 1.3 | 0.42 | 0.42 | 1.68 | 58.4 | 53.8 | 7.16 / 7.01 |

The first row is a `signoff run` of the study configuration at the first hand size, with the charged cells reaching 2 thetas past the crossing, and the others are `signoff sim` runs with 1.5 thetas. With both devices at the narrowest width the gate load on each node halves, and the rising edges run on about a third of the falling edges' current, so they carry most of the variance. The price is duty. At a ring node the duty cycle is (3 t_fall + 2 t_rise) / 5 (t_rise + t_fall), so a slow rising edge keeps the buffered output high for longer, and at 55.1 % the ring sat 0.9 points from the 56 % limit of duty_mismatch. Widening the PMOS of the buffer's second inverter to 1.68 um raises its threshold and takes about 0.9 points back (54.2 % against 55.1 % at 1.4 um), and the inverter style now has that width as its rule. A shorter channel, 1.3 um, then brings the ring back to the target frequency. We kept that last row. It meets the 5 ps row with some room, but not the 10 ps target, and its duty of 52.3 to 55.7 % over the corners misses the 47 to 53 % target at every corner. Over 20 mismatch samples at tt the duty ran 53.1 to 54.6 %, 1.4 points inside duty_mismatch's 56 %.

The inverter's falling edges stay sensitive after the output has crossed. A charge on a low node keeps slowing the next stage's pull-up until that stage has crossed, so its configuration passes `--after 1.5` to the jitter bench, and the charged cells reach one and a half thetas past the output's crossing (`doc/model.md`, section Other styles). At 2 thetas the rising and falling cells of ring1 overlap and the bench stops.

In the inverter block `ring5` carries about 39 % more wiring than the mean of the ring nodes (5.80 fF against 4.18 fF, `bin/enaros wiring` on the extracted netlist of the final sizes), because the buffer's first inverter hangs on it with a second pair of long gates. The layout script's orders did not bring it within 15 %, and the study block is not held to `make wiring`.

## Side by side

The study blocks' figures come from `make study-blocks` at 6d69db5 on 2026-12-25 (signoff 1.6c, two cores, a fresh clone, so no jitter cache), and ro_steal5's from the sign-off in the `.ci/run` of 33d3b5f on the same day. The commits after them change no netlist and no layout (the rendered netlists and the LEFs are the same byte for byte). All are on the extracted layout with RC parasitics. The schematic frequency at tt comes from `signoff sim CONFIG osc --corner tt --schematic` at 643248d. trnoise does not repeat from run to run, so each period_jitter_ps and model_error_pct is one draw.

| | ro_inv5 | ro_starved5 | ro_steal5 |
|---|---|---|---|
| Style | inverter | starved | stealing |
| Free sizes (um) | l_ring 1.3, w_n 0.42, w_p 0.42 | w_starve 1.8, l_starve 0.5, w_main_n 0.42 | w_starve 4.4, l_starve 0.5, steal_ratio 0.3 |
| Devices (NMOS, PMOS, resistor) | 9, 9, 0 | 17, 16, 1 | 52, 41, 1 |
| Area, guard rings included (um2) | 136.7 | 497.1 | 1093.6 |
| Schematic frequency at tt (MHz) | 87.2 | 280.4 | 74.1 |
| Extracted over schematic frequency at tt | 0.67 | 0.24 | 0.48 |
| period_jitter_ps at tt | 6.44 | 30.70 | 25.91 |
| predicted_jitter_ps at tt | 7.01 | 29.26 | 26.87 |
| model_error_pct at tt | 9.0 | 4.7 | 3.7 |
| noiseless_jitter_ps at tt | 0.13 | 0.37 | 0.59 |
| noise_step_ps at tt | 42 | 81 | 205 |
| Frequency spread, 20 samples at tt | 0.50 % | 3.8 % | 3.5 % |
| Duty over 20 samples at tt (%) | 53.1 to 54.6 | 48.6 to 54.6 | 45.5 to 51.1 |
| Start-up (cycles, every corner) | 1 | 1 | 1 |

Frequency (MHz), supply current (uA) and duty cycle (%) at every corner:

| Corner | ro_inv5 MHz | ro_inv5 uA | ro_inv5 % | ro_starved5 MHz | ro_starved5 uA | ro_starved5 % | ro_steal5 MHz | ro_steal5 uA | ro_steal5 % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 58.4 | 13.3 | 53.8 | 68.1 | 20.4 | 51.7 | 35.9 | 41.3 | 48.9 |
| ss_hot | 36.6 | 7.6 | 53.3 | 58.2 | 15.4 | 52.0 | 30.8 | 31.7 | 49.1 |
| ff_cold | 90.4 | 23.0 | 53.8 | 81.9 | 29.0 | 52.2 | 42.8 | 60.7 | 49.5 |
| sf | 54.5 | 12.4 | 54.5 | 64.3 | 20.0 | 51.4 | 35.3 | 40.7 | 48.7 |
| fs | 61.9 | 14.0 | 53.4 | 72.0 | 20.7 | 52.5 | 36.5 | 42.0 | 49.0 |
| ff_cold_rhigh | 90.4 | 23.0 | 53.8 | 61.4 | 23.3 | 53.5 | 32.0 | 49.6 | 49.8 |
| sf_cold_low | 39.7 | 7.6 | 55.7 | 57.2 | 15.2 | 50.8 | 32.5 | 27.7 | 47.5 |
| ff_hot_low | 73.2 | 22.3 | 52.3 | 90.8 | 41.0 | 55.1 | 47.8 | 96.3 | 52.7 |

The inverter ring spans 36.6 to 90.4 MHz over the corners, a ratio of 2.5, because nothing holds its current against the process, supply and temperature. The two biased rings span about 1.6 each, and both follow the xhigh resistor, which is why ff_cold_rhigh runs slower than ff_cold. The inverter draws the least current, since it has no bias branch and its small gates take little charge a period. ro_steal5 draws the most. Its control path switches on every edge, and its starving devices are wider (4.4 against 1.8 um) to make up for the stolen current.

The inverter block has no passive device, so the passive corners leave it alone: ff_cold_rhigh gives the same figures as ff_cold to every digit. The kit's corners do not scale the extracted wiring either, and the wiring and gate load set this ring's frequency, so no corner moves its capacitance. A crossing with the extracted capacitors scaled would cover that, and it is left to the crossings study (enaros:crossings in `signoff/pending`).

The three blocks run at different frequencies (58.4, 68.1 and 35.9 MHz at tt), so their jitter is not compared at one frequency here. That comparison, jitter per area at the same rows, is the ranking study's (enaros:ranking in `signoff/pending`). Against the design targets, ro_inv5 misses the 10 ps of jitter and the 47 to 53 % duty, and ro_starved5 meets all of them (68.1 MHz, 20.4 uA and 51.7 % at tt, 30.7 ps).

## Sign-off of the study blocks

The latest run of both study blocks is `make study-blocks` at 6d69db5 on 2026-12-25 with signoff 1.6c, in 5 min 32 s on two cores.

| Block | Verdict | Checks | Guard rings | Disabled state |
|---|---|---|---|---|
| ro_inv5 | SIGNOFF PASS | lock, drc, lvs, pex and spec (10 of 10 items) passed; lef, rebuilt, goals and faults not applicable | 9 NMOS and 9 PMOS in their rings | holds at 8 corners |
| ro_starved5 | SIGNOFF PASS | lock, drc, lvs, pex and spec (10 of 10 items) passed; lef, rebuilt, goals and faults not applicable | 17 NMOS and 16 PMOS in their rings | holds at 8 corners |

Every binding row of the specification and every project row held at all eight corners. The stretch rows held too, but jitter_high (20 ps) on ro_inv5, where it is printed and gates nothing. The study blocks have no faults and no LEF, so the faults, lef and rebuilt checks had nothing to judge. An earlier `make studies` at 643248d (30 min 30 s with the window and decision studies) gave both blocks SIGNOFF PASS with the same corner figures and other draws of the jitter: 6.66 ps against 7.01 ps predicted on ro_inv5 and 30.82 ps against 29.26 ps on ro_starved5.
