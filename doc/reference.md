<!-- The tables between the markers "compare: begin" and "compare: end" are written by make study-reference (bin/enaros compare); the rest is written by hand. -->
# The hand-sized reference

The reference is the cell that a designer would draw by hand from the literature: the Design 2 current-stealing delay cell of A Ring Oscillator Based Truly Random Number Generator (Section 3.3.2, Table 3.3), put on ro_steal5's stealing template with the same ring, bias and buffer, and held to exactly the same rows. Enaros claims that its cell is the smallest that meets the table, and the reference turns that claim into a measurement. It is signed off by `make study-reference` in `signoff/ro_steal5_reference_sky130.toml`, which includes the locked limits, `signoff/project_sky130.toml` and the window rows, uses the same benches and is laid out by ro_steal5's own layout script. It has no faults and no LEF, and CI only renders its netlist.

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

At s = 0.25 the duty cycle over mismatch decides. The starving NMOS is 1.1 / 0.5 um, and the main NMOS, the limiter, the detector's NMOS and the buffer's last two inverters are at the kit's narrowest 0.42 um. One sample's PMOS and NMOS currents can then differ by enough to move the buffered duty by 6 points. The bias cannot shrink that spread at a given frequency, because the starving devices' overdrive follows their current density and not the mirror. It can centre the spread. A narrower PMOS mirror diode raises the starving PMOS's share of the current, so the rising edges get faster and the buffered output spends less time high, and at 1.2 um it brought the 20 samples inside 44 to 56 %. That pass is narrow: the worst sample sits 0.25 points inside the limit, against 4.9 points for ro_steal5, and it is one draw of 20 samples with the sign-off's fixed seeds. The bias was tuned on that draw, which the rule allows. At s = 0.5 every width doubles and the block grows past the area row whatever the bias, mostly in xmcs (20.8 um wide in each stage) and the main PMOS, so s = 0.25 is the only factor on the grid that can meet every row.

## Verdict

<!-- compare: begin -->
<!-- compare: end -->
