<!-- The tables between the markers "compare: begin" and "compare: end" are written by make study-reference (bin/enaros compare); the rest is not generated. -->
# The hand-sized reference

The reference is the cell that a designer would draw by hand from the literature: the Design 2 current-stealing delay cell of A Ring Oscillator Based Truly Random Number Generator (Section 3.3.2, Table 3.3), put on ro_steal5's stealing template with the same ring, bias and buffer, and held to exactly the same rows. Enaros claims that its cell is the smallest that meets the table, and the reference turns that claim into a measurement. It is signed off by `make study-reference` in `signoff/ro_steal5_reference_sky130.toml`, which includes the locked limits, `signoff/project_sky130.toml` and the window rows, uses the same benches and is laid out by ro_steal5's own layout script. It has no faults and no LEF. CI renders its netlist and tests the rule and the comparison, but does not lay it out.

## The rule

The rule was fixed before any search result existed, so that the reference cannot be sized to lose:

- every thesis length and width scales by 0.15 / 0.12, the thesis's 0.12 um minimum length to the kit's 0.15 um, so each device keeps its W/L;
- a device of our template that the thesis lacks keeps ro_steal5's hand size from `blocks/ro_steal5/sizes.sky130.tcl` at commit 60c2aad;
- one common factor s on every width of the stage and the buffer, and the bias, are the only free choices. We take the smallest s on the grid 0.25, 0.5, 0.75 and so on at which the reference meets every row at every corner.

`blocks/ro_steal5/reference_sizes.tcl` holds Table 3.3, the hand sizes and the mapping below, and writes the sizes file `blocks/ro_steal5/sizes.reference.sky130.tcl` from s and the four bias sizes. Each width is s times its base width, rounded up to the kit's 5 nm grid, and at least the kit's 0.42 um.

The template fixes the lengths, and that is where the mapping needs a choice. Our main inverter, stealing switch and control devices sit at the kit's minimum length, because the starving devices set the current. The thesis draws its main inverter and its stealing transistor at 0.6 um, so that their own channels limit the current, and its control path at 0.12 um. We put each thesis device on the template device with the same role and keep its W/L at the template's length, which keeps each device's drive. That is a choice, and it moves the area both ways, as the design review's Q3 warns. M1 to M3 at 0.15 um instead of 0.75 um take a 25th of the gate area that the scaled thesis devices would, which favours the reference. M4A at the template's 0.5 um starving length instead of 0.15 um takes about 11 times its scaled area, which counts against it.

M4A needs a closer look. In the thesis it has the same W/L as M1 (83.3), but its gate sits on a bias and M1's on the ring, so the two never carried one current. In our template the starving PMOS xmps sets the main path's current, and xmcs hangs on the same vbp line. At the same 0.5 um length xmcs is 6.3 times as wide as xmps (41.67 against 6.6 um at s = 1), so the reference's opening inverter draws about 6.3 times the main path's pull-up current, where ro_steal5's draws 1.5 times (`ctl_ratio` equal to `p_ratio`). The reviewer of this change laid out a variant with `ctl_ratio` 1.5 and got a bounding box of 856.6 um2 against 959.6 um2 from the layout script, and on the schematic it met the osc and window rows at every corner (design review, C1). That variant was not signed off. We keep M4A's W/L, because the rule keeps a thesis device's W/L and M4A is in the thesis, and we changed nothing after seeing either area.

We considered the other reading, with M1 and M2 on the starving devices, since those are the template's long devices. We did not take it. The thesis's main inverter is driven by the previous stage, and its gates are the stage load (about 240 fF in the thesis's Section 3.3.1). Our starving devices' gates sit on the bias lines.

## Device by device

Widths and lengths in um. The base width is the width at s = 1, and the last column is the committed s = 0.25.

| Thesis device | Role | Thesis W / L | Scaled W / L | Template size and device | Base width | At s = 0.25 |
|---|---|---|---|---|---|---|
| M1 | main inverter PMOS | 50 / 0.6 | 62.5 / 0.75 | `w_main_p` (xmp, and the buffer's xmo1p) at 0.15 | 12.5 | 3.125 |
| M2 | main inverter NMOS | 4.96 / 0.6 | 6.2 / 0.75 | `w_main_n` (xmn, xmo1n) at 0.15 | 1.24 | 0.42 (0.31) |
| M3 | stealing transistor | 7.48 / 0.6 | 9.35 / 0.75 | `w_switch` (xmsw) at 0.15 | 1.87 | 0.47 |
| M4A | first control inverter, starving PMOS | 10 / 0.12 | 12.5 / 0.15 | `ctl_ratio` times `w_starve` (xmcs) at `l_starve` 0.5 | 41.67 | 10.42 |
| M4 | first control inverter PMOS | 3.84 / 0.12 | 4.8 / 0.15 | `w_ctl_p` (xmcp) | 4.8 | 1.2 |
| M5 | first control inverter NMOS | 1.44 / 0.12 | 1.8 / 0.15 | `w_logic_n` (xmcn, xmtn, xmgn, xmpd) | 1.8 | 0.45 |
| M6, M7 | second control inverter | 1.28, 0.48 / 0.12 | 1.6, 0.6 / 0.15 | none | | |
| M8, M9 | third control inverter | 3.84, 1.44 / 0.12 | 4.8, 1.8 / 0.15 | none | | |
| M10 | PMOS transmission gate | 4 / 0.12 | 5 / 0.15 | `w_logic_p` (xmtp, xmgp) | 5.0 | 1.25 |
| M11 | NMOS transmission gate | 1 / 0.12 | 1.25 / 0.15 | `w_logic_n` (xmtn) | 1.25 | taken by M5 |
| M12 | gate inverter PMOS | 1.28 / 0.12 | 1.6 / 0.15 | `w_logic_p` (xmgp) | 1.6 | taken by M10 |
| M13 | gate inverter NMOS | 0.48 / 0.12 | 0.6 / 0.15 | `w_logic_n` (xmgn) | 0.6 | taken by M5 |

Three choices need a word:

- `w_logic_n` serves M5, M11 and M13, and `w_logic_p` serves M10 and M12. The template has one width for each, so it takes the widest of the devices it serves, and no device is weaker than the thesis drew it. Two devices are then wider than the rule alone would draw them. The gate inverter's PMOS xmgp takes M10's 5.0 um base, about three times M12's 1.6 um. The window's pull-down xmpd, which the thesis lacks and which would keep the hand width of 0.42 um, shares `w_logic_n` and takes M5's 1.8 um base (0.45 um at s = 0.25). Both add little area.
- The thesis's control path inverts three times, and ours once. Our template has no place for the second and third inverters, so M6 to M9 are left out. The polarity is the same, and the starved first inverter sets the opening time in both.
- The thesis closes the window from the previous stage through its gate inverter. Our template closes it from a detector on the stage's own output (xmhp and xmhn), which the thesis lacks. The gate inverter M12 and M13 is mapped on our gate inverter xmgp and xmgn, which drives the transmission gate in both.

The template's devices that the thesis lacks keep ro_steal5's hand sizes times s: both starving devices (`w_starve` 4.4 um, PMOS 1.5 times, 0.5 um long), the limiter (0.3 times `w_starve`), the detector (2.0 um PMOS, 0.42 / 2.0 um NMOS), the window pull-down's 0.5 um length, and the buffer's second and third inverters (0.42 / 0.84 and 0.84 / 1.68 um). At s = 0.25 the narrowest of these are drawn at 0.42 um.

## The factors tried

Each trial is a scratch copy of the tree at 60c2aad with the generator as committed in 6a2bc2f, its sizes written by the generator and drawn by ro_steal5's layout script (2026-12-25, signoff 1.6c). The area is signoff's bounding box, from `signoff run signoff/ro_steal5_reference_sky130.toml --only lvs` or, for s = 0.25, read from the GDS with KLayout (the same box to the last digit where both were read). The osc runs are `signoff sim signoff/ro_steal5_reference_sky130.toml osc --corner tt` on the extracted layout, with its 20 mismatch samples at tt, unless the table says otherwise. The bias starts at ro_steal5's hand bias (39 um xhigh resistor, 3.0 / 1.5 um NMOS and 7.5 / 1.5 um PMOS mirrors). Scaling the mirror widths with s keeps the mirror ratios, and the PMOS mirror then centres the duty cycle.

| s | Bias NMOS / PMOS width (um) | Area (um2) | Rejecting row | What was run and what it gave |
|---|---|---|---|---|
| 0.25 | 3.0 / 7.5 | 1085.8 | frequency | osc at tt: 8.69 MHz, duty over mismatch 46.9 to 57.0 % |
| 0.25 | 0.75 / 1.875 | 972.75 | duty_mismatch | osc, window and startup at all eight corners: 47.0 to 58.3 % over mismatch, every other row of those benches met (25.2 MHz at ss_hot, 91.0 uA at ff_hot_low, open margin 379 mV) |
| 0.25 | 0.75 / 2.345 | 972.75 | duty_mismatch | osc at tt: 27.7 MHz, 49.1 to 57.6 % |
| 0.25 | 0.75 / 1.5 | 972.75 | duty_mismatch | osc at tt: 33.6 MHz, 45.2 to 56.7 % |
| 0.25 | 0.75 / 1.35 | 972.75 | duty_mismatch | osc at tt: 34.8 MHz, 46.3 to 56.1 % |
| 0.25 | 0.75 / 1.2 | 972.75 | jitter, then none | osc at tt: 36.0 MHz, 45.0 to 55.75 %. The whole sign-off at 6a2bc2f (`make study-reference` in a fresh clone, 12 min 31 s on two cores) met every row but jitter and model_agreement, which the jitter bench refused: its floor run spread by 2.61 ps against 23.2 ps with noise, over its tenth. At a noise step of a 40th of the shortest edge (`bin/enaros jitter ... --parts 40` on that run's extracted netlist) the floor was 0.39 ps, the draw 19.93 ps and the prediction 20.53 ps. The committed sign-off is in the verdict below |
| 0.5 | 3.0 / 7.5 | 1697.4 | area | osc at tt on the schematic only: 26.5 MHz, 48.2 to 51.6 % |
| 0.5 | 1.5 / 3.75 | 1638.7 | area | osc, window and startup at all corners were started and stopped without a report |
| 0.75 | 2.25 / 5.625 | 2297.2 | area | lvs only |
| 1.0 | 3.0 / 7.5 | 3284.5 | area | lvs only |

At s = 0.25 the duty cycle over mismatch decides. The starving NMOS is 1.1 / 0.5 um, and the main NMOS, the limiter, the detector's NMOS and the buffer's last two inverters are at the kit's narrowest 0.42 um. One sample's PMOS and NMOS currents can then differ by enough to move the buffered duty by 6 points. The bias cannot shrink that spread at a given frequency, because the starving devices' overdrive follows their current density and not the mirror. It can centre the spread. A narrower PMOS mirror diode raises the starving PMOS's share of the current, so the rising edges get faster and the buffered output spends less time high, and at 1.2 um it brought the 20 samples inside 44 to 56 %. That pass is narrow: the worst sample sits 0.25 points inside the limit, against 4.9 points for ro_steal5, and it is one draw of 20 samples with the sign-off's fixed seeds. The bias was tuned on that draw, which the rule allows. A second draw with the seed that the README uses for ro_steal5 (`signoff sim signoff/ro_steal5_reference_sky130.toml osc --corner tt --seed 2412`, on the trial's layout) ran from 47.8 to 52.9 %. At s = 0.5 every width doubles and the block grows past the area row whatever the bias, mostly in xmcs (20.8 um wide in each stage) and the main PMOS, so s = 0.25 is the only factor on the grid that can meet every row.

## Verdict

`make study-reference` ran at ccd2dff in a fresh clone on two cores on 2026-12-25 (signoff 1.6c, empty jitter cache) and took 43 min 12 s for both sign-offs. ro_steal5 and the reference both gave SIGNOFF PASS. The reference passed drc and lvs, the guard-ring check (52 NMOS and 41 PMOS in rings) and the disabled-state check at all eight corners. The tables below were written by the command that ends `make study-reference`, at 73a72bf, from that run's two report folders. The run itself wrote them with the command as of ccd2dff, which did not yet print the jitter bench's step, floor and read-back runs.

The reference is the smaller cell, 972.75 um2 against 1093.6 um2 for the hand-sized ro_steal5, so the study's claim fails against today's hand sizes and `enaros:reference` stays in `signoff/pending` (design review, T3). The search must find a cell under 972.75 um2 that meets every row. The reference pays for its area in jitter: 20.7 ps against 30.3 ps, and about half of ro_steal5's jitter per area. Its margins are thin on two rows, 0.25 points on duty over mismatch and 0.98 uA on the current at ff_hot_low (T4).

The two jitter benches ran at different noise steps (205 ps for ro_steal5, 112 ps for the reference, T1). ro_steal5's extracted netlist from its sign-off at 60c2aad (2026-12-25 13:09 UTC), drawn again with `--parts 40`, gave 27.58 ps against the same 26.87 ps prediction with a floor of 0.35 ps, below the 27.4 to 30.3 ps of its five sign-off draws at the default step on 2026-12-25 (the README's three, 29.69 ps at 60c2aad and 30.27 ps above), and about as far from the prediction. trnoise does not repeat from run to run, so every period jitter figure here is one draw.

<!-- compare: begin -->
<!-- written by bin/enaros compare --cell build/signoff/ro_steal5_sky130 --reference build/signoff/ro_steal5_reference_sky130 --doc doc/reference.md; do not edit between the markers -->

| | ro_steal5_sky130 | ro_steal5_reference_sky130 |
|---|---|---|
| signoff version | 1.6c | 1.6c |
| Date of report.json | 2026-12-25 14:00 UTC | 2026-12-25 14:17 UTC |
| Verdict | PASS | PASS |

| Figure | Unit | ro_steal5_sky130 | ro_steal5_reference_sky130 |
|---|---|---|---|
| Area, bounding box with guard rings | um2 | 1093.6 | 972.75 |
| Frequency at tt | MHz | 35.861 | 36.029 |
| Supply current at tt | uA | 41.326 | 39.041 |
| Buffered duty cycle at tt | % | 48.863 | 50.286 |
| Period at tt, jitter bench | ns | 27.867 | 27.735 |
| Period jitter at tt, trnoise | ps | 30.266 | 20.706 |
| Predicted period jitter at tt | ps | 26.871 | 20.534 |
| Model error | % | 11.215 | 0.833 |
| Noise step of the jitter bench | ps | 205 | 112 |
| Period jitter of the floor run, no noise | ps | 0.593 | 0.3882 |
| Noise runs read back from the cache |  | 0 | 0 |
| Jitter per area, sigma^2 / (T A) | ps2 / (ns um2) | 0.030057 | 0.015892 |

Each cell holds ro_steal5_sky130 / ro_steal5_reference_sky130.

| Corner | frequency (MHz) | supply_current (uA) | duty (%) | startup (cycles) | disabled_level (%) | stopped_level (%) | window_open (mV) | window_close (mV) | recrossings |
|---|---|---|---|---|---|---|---|---|---|
| tt | 35.861 / 36.029 | 41.326 / 39.041 | 48.863 / 50.286 | 1 / 1 | 0.0046559 / 0.003759 | 0.0046534 / 0.0037543 | 379.08 / 528.49 | 500.28 / 377.52 | 0 / 0 |
| ss_hot | 30.774 / 28.951 | 31.7 / 27.916 | 49.146 / 50.715 | 1 / 1 | 0.018979 / 0.012582 | 0.019208 / 0.012365 | 418.94 / 524.12 | 552.42 / 388.73 | 0 / 0 |
| ff_cold | 42.768 / 45.562 | 60.668 / 62.194 | 49.488 / 50.522 | 1 / 1 | 0.0052608 / 0.0046455 | 0.0087879 / 0.004798 | 336.45 / 537.07 | 387.52 / 331.26 | 0 / 0 |
| sf | 35.278 / 35.799 | 40.747 / 40.308 | 48.678 / 50.01 | 1 / 1 | 0.0044605 / 0.0038753 | 0.0045323 / 0.0038404 | 270.22 / 464 | 519.85 / 390.32 | 0 / 0 |
| fs | 36.549 / 36.133 | 41.954 / 38.205 | 48.988 / 50.394 | 1 / 1 | 0.006325 / 0.0046465 | 0.0063697 / 0.0046667 | 495.27 / 599.27 | 487.58 / 356.58 | 0 / 0 |
| ff_cold_rhigh | 32.049 / 34.187 | 49.645 / 50.728 | 49.822 / 50.745 | 1 / 1 | 0.0039566 / 0.00354 | 0.0052525 / 0.0036866 | 227.46 / 549.06 | 314.26 / 258.53 | 0 / 0 |
| sf_cold_low | 32.516 / 32.165 | 27.731 / 27.328 | 47.46 / 49.059 | 1 / 1 | 0.0046416 / 0.0039562 | 0.0046527 / 0.0039409 | 164.05 / 355.44 | 650.23 / 465.44 | 0 / 0 |
| ff_hot_low | 47.766 / 45.555 | 96.302 / 99.022 | 52.732 / 53.316 | 1 / 1 | 0.44665 / 0.35305 | 0.44663 / 0.35296 | 300.98 / 594.1 | 435.89 / 352.79 | 0 / 0 |

| Row | Where | Unit | ro_steal5_sky130 | ro_steal5_reference_sky130 |
|---|---|---|---|---|
| jitter | tt | ps | 30.266 | 20.706 |
| area | the bounding box of ro_steal5 | um2 | 1093.6 | 972.75 |
| model_agreement | tt | % | 11.215 | 0.833 |
| jitter_high | tt | ps | 30.266 | 20.706 |
| frequency_spread | tt, sigma/mean of 20 samples |  | 0.034564 | 0.035842 |
| duty_mismatch | 20 mismatch samples | % | 45.507 to 51.147 | 45.013 to 55.752 |

| Row | ro_steal5_sky130 | ro_steal5_reference_sky130 |
|---|---|---|
| frequency | met | met |
| jitter | met | met |
| supply_current | met | met |
| area | met | met |
| duty | met | met |
| model_agreement | met | met |
| jitter_high | met (stretch) | met (stretch) |
| startup | met (stretch) | met (stretch) |
| frequency_spread | met (stretch) | met (stretch) |
| disabled_level | met | met |
| stopped_level | met | met |
| duty_mismatch | met | met |
| window_open | met | met |
| window_close | met | met |
| recrossings | met | met |

Smaller cell: ro_steal5_reference_sky130, 972.75 um2 against 1093.6 um2.
Area of ro_steal5_reference_sky130 over ro_steal5_sky130: 0.889.
Signed off: both.

<!-- compare: end -->
