# Enaros

Enaros sizes the slow, jittery ring oscillator of a ring-oscillator TRNG on SKY130 and IHP SG13G2, and proves each answer on an oscillator that is laid out, extracted and signed off. The first block is `ro_steal5`.

## ro_steal5

`ro_steal5` is a five-stage current-stealing ring oscillator on SKY130 1.8 V devices. Each stage is a main inverter starved on both sides from one resistor-referenced bias. While a rising output passes the next stage's threshold, a stealing switch takes part of the charging current away, so the output crosses the threshold with a low slew. The switch turns on a bias-tracked time into the edge and off once the output has passed a detector whose threshold lies above the next stage's, so the window brackets the crossing at every corner. The stolen current passes through a device mirrored from the same bias, so it follows the charging current over the corners instead of being set by the switch alone. Stage 1 has a NAND in place of its main inverter for the enable, and the buffer's first inverter is a copy of a stage's main inverter, so it switches where the ring does. `doc/first_cut.md` explains the stage and its sizes.

| Port | Direction | Description |
|---|---|---|
| en | input | Enable, active high. Low stops the ring with every stage node at a rail, drawing only the bias current. |
| out | output | Buffered output, full swing into 20 fF |
| vdd | supply | 1.8 V |
| vss | supply | Ground, guard ring and substrate tie |

The limits and corners are the specification's, in `signoff/ro_steal5_sky130.limits.toml` (locked, never edited). `signoff/project_sky130.toml` adds the project's corners ff_cold_rhigh, sf_cold_low and ff_hot_low (ff, 125 C, 1.98 V, low passives), two rows on the disabled state and the duty row over the mismatch samples (held to 44 to 56 %), for every style. `signoff/window_sky130.toml` holds the window bench and its three rows on the steal window, which only a current-stealing block takes. The block's configuration `signoff/ro_steal5_sky130.toml` includes all three and holds the cell, the osc, startup and jitter benches, the faults and the rebuilt LEF.

## Styles and study blocks

Enaros sweeps three delay-cell styles, each a file in `styles/` on the ring, enable, bias and buffer of `styles/shared.tcl`. Every style keeps the nodes `ring1` to `ring5`, stage 1 as the NAND for the enable, every node at a rail with en low, and a buffer whose first inverter copies the style's main inverter.

| Style | Stage | Free sizes | Grid |
|---|---|---|---|
| `inverter` | a plain inverter with long channels, no bias | `l_ring`, `w_n`, `w_p` | 135 points |
| `starved` | a main inverter between a starving PMOS and NMOS mirrored from the bias | `w_starve`, `l_starve`, `w_main_n` | 96 points |
| `stealing` | ro_steal5's stage | `w_starve`, `l_starve`, `steal_ratio` | 72 points |

A style file names its free sizes, gives every other size a rule (a fixed value, or a ratio to a free size), and lists the grid that the search will walk. A sizes file must set every free size and may set a ruled one, and a name that the style does not have is refused. The netlist comes from

    bin/enaros render --kit sky130 --style inverter --sizes blocks/ro_inv5/sizes.sky130.tcl --out FILE

which refuses a kit with no file under `kits/`. Every style renders as the cell `ro_steal5`, so the shared benches and the specification's area row (`ro_steal5.area_um2`) judge it.

CI signs off `ro_steal5` alone. The study blocks `ro_inv5` (inverter) and `ro_starved5` (current-starved) are hand-sized in `blocks/ro_inv5/` and `blocks/ro_starved5/`, laid out by the same generator, and signed off by `make study-blocks` with `signoff/ro_inv5_sky130.toml` and `signoff/ro_starved5_sky130.toml`. These take the locked limits and `signoff/project_sky130.toml`, the same osc, startup and jitter benches and no faults. A whole sign-off of each, jitter bench included, does not fit beside ro_steal5 in CI's 60 minutes. No LEF is committed for them, so nothing committed can go stale outside CI, and `make test` only renders their netlists and compares them with the committed ones. `doc/styles.md` gives the reasoning for each size and the three styles side by side, with the verdict of the latest study run.

The hand-sized reference is the Design 2 delay cell of A Ring Oscillator Based Truly Random Number Generator (Table 3.3) on ro_steal5's template, sized by a fixed rule in `blocks/ro_steal5/reference_sizes.tcl`, which writes `blocks/ro_steal5/sizes.reference.sky130.tcl`. ro_steal5's own layout script draws it into `build/ro_steal5_reference`, and `make study-reference` signs it off with `signoff/ro_steal5_reference_sky130.toml` (the locked limits, the project rows and the window rows, no faults, no LEF) after ro_steal5's own sign-off. `bin/enaros compare` then writes the two runs side by side into `doc/reference.md`, which also gives the mapping, the factors tried and the verdict. CI renders the reference's netlist and runs the comparison's tests on small committed reports. At s = 0.25 the reference met every row and gave SIGNOFF PASS at 972.75 um2, under the hand-sized ro_steal5's 1093.6 um2 (`make study-reference` at ccd2dff), so the study stands in `signoff/pending` until the search's cell is the smaller.

## Figures

From `signoff run signoff/ro_steal5_sky130.toml` (signoff 1.6c) on the extracted layout with RC parasitics, run by the timed `.ci/run` of 2026-12-25 at commit 66dd498, in a fresh clone with the locked files beside it. The sizes are those of the layout and matching repair (design review, V3 and L1): bias devices 3.0 / 1.5 and 7.5 / 1.5 um, a 39 um bias resistor and an unskewed second buffer inverter. The verdict was SIGNOFF PASS. Lock, drc, lvs, pex, lef and rebuilt passed, every binding row was met at all eight corners, and the faults check caught slew_flip, starving_w8 and no_guard_ring. The jitter rows are judged at tt only, so the jitter bench adds no corner figure.

| Corner | freq_mhz | duty_pct | idd_ua | idd_off_ua | cycles | open_margin_mv | close_margin_mv | recrossings |
|---|---|---|---|---|---|---|---|---|
| tt | 35.9 | 48.9 | 41.3 | 7.72 | 1 | 379.1 | 500.3 | 0 |
| ss_hot | 30.8 | 49.1 | 31.7 | 5.99 | 1 | 418.9 | 552.4 | 0 |
| ff_cold | 42.8 | 49.5 | 60.7 | 10.3 | 1 | 336.4 | 387.5 | 0 |
| sf | 35.3 | 48.7 | 40.7 | 7.92 | 1 | 270.2 | 519.9 | 0 |
| fs | 36.5 | 49.0 | 42.0 | 7.53 | 1 | 495.3 | 487.6 | 0 |
| ff_cold_rhigh | 32.0 | 49.8 | 49.6 | 7.73 | 1 | 227.5 | 314.3 | 0 |
| sf_cold_low | 32.5 | 47.5 | 27.7 | 7.43 | 1 | 164.1 | 650.2 | 0 |
| ff_hot_low | 47.8 | 52.7 | 96.3 | 14.4 | 1 | 301.0 | 435.9 | 0 |

The bounding box is 1094 um2, guard rings included. Every stage node sat within 0.45 % of vdd of a rail with en low and 100 ns after a running ring was stopped, and within 0.02 % at every corner but ff_hot_low. There the devices' off current adds 3.4 uA to the 11.0 uA of the bias branches (`enaros/check_disabled.tcl` compares the disabled current with the bias and off current probed on the schematic). Over 20 mismatch samples at typical the duty cycle ran from 45.5 to 51.1 %, and the frequency spread (sigma over mean) was 3.5 %, which meets the stretch row's 5 %. With the review's draw (`signoff sim signoff/ro_steal5_sky130.toml osc --corner tt --seed 2412`, before the sign-off run, at the same sizes) the duty cycle ran from 47.1 to 51.1 % with a spread of 2.9 %.

At tt the jitter bench gave 27.37 ps of period jitter against 26.87 ps from the model, 1.8 % apart, with a numerical floor of 0.59 ps and a noise step of 205 ps. The model and the bench carry the noise of each stage's own devices only. The shared bias network's noise (the xhigh resistor `xrbias` and the mirror devices `xmbd`, `xmbm` and `xmbp`), which moves every stage's current together, is left out, as is flicker noise, so the block's period jitter is larger than these figures. The two figures meet the specification's jitter row (at least 5 ps), model_agreement (within 40 %, 20 % aimed for) and the stretch goal of 20 ps. trnoise does not repeat from run to run, so the figure is one draw, drawn afresh in that run (`reused_runs = 0`). The falling edges, which nothing steals from, now carry 83 % of the predicted variance (`doc/first_cut.md`). `doc/model.md` explains the model and its worked example.

With starving_w8 applied, the patched ring ran at 210.2 MHz at tt and 155.7 to 319.7 MHz over the eight corners, outside the window at all but ss_hot (183.4 MHz) and sf_cold_low (the faults check of the same run).

Against the design targets, the typical frequency of 35.9 MHz misses 55 to 70 MHz, because the window steals over most of each rising edge, its detector loads every ring node, and the bias current was lowered to keep the fast, hot corner under 100 uA. The typical supply current of 41.3 uA misses the 40 uA target. The duty cycle lies within the 47 to 53 % target at every corner, at 47.5 to 52.7 %, and the area misses the 1000 um2 aim. The wiring and junction capacitance of the layout roughly triples each node's capacitance against the schematic, so the stage currents had to rise (`doc/first_cut.md`).

## Benches

The benches run on KLU, save only the vectors that they measure and run ngspice on one thread. The osc bench enables the ring at 1 ns and simulates in 50 ns steps until `out` has risen 13 times. It skips the first two periods and reports the mean frequency, the mean of the ten periods' duty cycles, and the mean supply current over them. On the extracted cell the first period after enable ran 0.2 to 1.2 % short, and every later one lay within 0.33 % of the final period at all six corners (a copy of each corner's osc deck from the sign-off run, run for 0.8 us and listing all 30 periods, on 2026-12-24). A ring too slow for 13 rises stops at 1.5 us and is measured over the periods it has, down to about 2 MHz, so a slow ring fails the frequency row on its value. The startup bench runs until `out` has risen 25 times (at most 1.5 us), then pulls en low and measures the stopped ring 80 to 100 ns later. It counts the cycles until every later period lies within 5 % of the final one with a full swing. A ring faster than 83 MHz would get fewer than 60 steps of 200 ps a period, and the scatter of its periods would read as an unsettled start, so it runs again from enable with the step held to a 60th of its period and its cycles are counted on that run. The bench prints the step and band that it used (`cycles_step_ps`, `cycles_band_ps`).

The window bench checks where each stage's stealing switch acts on the rising output, against the threshold of the stage that the output drives. It runs the ring with the time step held to 20 ps until `ring1` has risen 8 times and writes the ring nodes `ring1` to `ring5` and the switch gates `xstage1.vc` to `xstage5.vc`. Then it takes every stage's threshold from a DC sweep of the stage's input node, forced through 1 Ohm from 0 to vdd in 5 mV steps, as the input voltage where the output equals it. Every `vc` is held low through 1 Ohm during the sweeps, as a stage's own switch is while its output falls through the threshold being measured. Stages 2 to 5 are swept with en low, so the NAND holds ring1 high and no driver fights a forced node with a current that flips at the threshold. Stage 1 is swept with en high and ring5 alone forced (design review, B5). `enaros/window.tcl` reads the tables from the run folder and judges every edge after ring1's third rise.

| Figure | Meaning |
|---|---|
| open_margin_mv | threshold minus the output when `vc` rises through vdd/2, least over all stages and rising edges |
| close_margin_mv | output minus threshold when `vc` falls through vdd/2, least over all stages and rising edges |
| recrossings | most threshold crossings in the edge's own direction on one rising or falling edge, minus 1 |
| threshold1_mv to threshold5_mv | each stage's own threshold |

A window that never reaches vdd/2 within its cycle, opens twice or is still open when the output falls again fails the run without figures, as does a sweep with no crossing or several. A ring that has not risen 8 times by 1.5 us writes no transient, so its run fails too.

The jitter bench is a command, `bin/enaros jitter`, which signoff runs at tt on the netlist under test. It finds `ring1` to `ring5` by name in that netlist and fails naming any that is missing. The stage subcircuits of the schematic given with `--schematic` tell it whether the style has the bias lines `vbp` and `vbn` and a switch gate `vc` in each stage. It probes and holds only those that the schematic has, and fails naming any of them that the netlist under test lacks, so the one bench runs on the stealing, current-starved and inverter styles of `styles/`. It predicts the period jitter with the model of `doc/model.md`. The model takes a noiseless transient at a 20 ps step cap and one fixture (`.op` and `.noise`) for every stage and edge. It also needs two charged runs, one a job, that put a small charge on every edge in each of eight cells, one charge every 1.3 periods. They read how far each charge moves the ring's phase against a noiseless run at their own step cap, a fiftieth of the shortest 10 to 90 % ring edge (82 ps on the extracted block at tt). The cells reach half a theta past the output's crossing. `--after 1.5` takes them one and a half thetas past it, in whole cells of a quarter theta. The command fails if a node's rising and falling cells would then overlap within a period, since that node's noise would count twice. The split into two runs does not follow `--jobs`, so the figures do not either. The thresholds come from the bias lines' mean over the settled periods, where the style has bias lines. The bench sizes one trnoise current source for each ring node from the stage's white noise density and places the sources inside a copy of the cell. Three runs of 10 skipped and 54 measured periods each give the simulated figure, and a fourth run with every source at the same step and no amplitude gives the numerical floor. The noise step is the largest whole picosecond within a twentieth of the shortest 10 to 90 % ring edge at that corner (205 ps on the extracted block at tt), or within an Nth with `--parts N`. The hand-sized reference uses `--parts 40`, because at a twentieth its floor run spread by more than a tenth of its draw (`doc/reference.md`). The noise runs use a truncation error tolerance (`trtol`) of 2, which keeps the output buffer's edge from scattering by a picosecond or more from period to period. The runs go two at a time.

The sign-off bench keeps the result of each charged run and each noise run in `build/jitter/cache`, under a SHA-256 of its deck, of every file that the deck reaches through `.include` and `.lib`, of the ngspice binary with its start-up script and code models, and of `enaros/ngspice.tcl`, `enaros/wave.tcl` and `enaros/jitter.tcl`. A fault that leaves the decks alone (slew_flip) therefore reads them back instead of running the transients again. A run read back is the earlier draw, not a new one, so the bench prints how many runs it read back (`reused_runs`) beside its figures. Delete that folder to draw fresh runs, as every draw and timing in the docs did.

| Figure | Meaning |
|---|---|
| period_jitter_ps | standard deviation of the periods of `out` at vdd/2 over the three noisy runs |
| predicted_jitter_ps | the model's period jitter |
| model_error_pct | the absolute difference of the two over the simulated figure |
| noiseless_jitter_ps | the same spread in the floor run; the command fails unless it stays below a tenth of period_jitter_ps |
| noise_step_ps | the trnoise step |
| period_ns | mean period of the noisy runs, to hold against the osc bench's frequency |
| reused_runs | charged and noise runs read back from the cache; 0 for a fresh draw |

trnoise does not repeat from run to run in this ngspice, whatever the seed, so period_jitter_ps and model_error_pct are one draw each. Over 162 periods their statistical spread is about 6 %.

`make test` also runs the static noise case, `bin/enaros noise-static`, at the noise step that the jitter bench used. One plain stage sits at its threshold with its input tied to its output and 5 fF of load. The white part of its `.noise` output through a noiseless band-pass (38.5 to 385 MHz at 130 ps, two poles each side) must agree within 10 % with the RMS of a transient of the same circuit carrying the sized trnoise source. The flicker generators are left out of the `.noise` side, because this stage's flicker corner lies near 59 MHz and leaves no room for a band a decade above it and below 1/(20 T).

## Layout

The layout generator (`layout/generator.tcl`, Magic Tcl) draws every device with the kit's generator at `guard 0` in one NMOS and one PMOS row, routes the channel between them in metal 2, and draws the guard rings, the rails and the pins. Each pin takes its port class and use from the generator's port table, which follows the port table above, so the LEF gives en DIRECTION INPUT, out DIRECTION OUTPUT, and vdd and vss DIRECTION INOUT with USE POWER and USE GROUND. `make check-lef-pins` (`bin/enaros lef-pins`) reads the built LEF in `make test` and fails on a pin whose direction or use is missing or differs, on a missing or extra pin, and on a line that it cannot read. A block's script (`blocks/ro_steal5/layout.tcl`) gives it the netlist, the device order within each stage and the order of the stages. The stages of `ro_steal5` are placed 1 5 2 4 3, with the buffer at stage 1's end, so that no ring node runs back along the block. `make wiring` sums each node's wiring capacitors in the sign-off's extracted netlist and requires `ring1` to `ring5`, and the opening nodes `xstage1_a` to `xstage5_a`, each within 15 % of their group's mean. It also checks each sum against an ngspice AC run of that net alone, which checks the summing and the reading of the values, not the extraction. The sums come from the project's one netlist reader (`enaros/netlist.tcl`), which the jitter bench's fixtures also use. A net's pieces are the nodes named after it or after it with `__` and a suffix, and a node that two listed nets could own goes to the longer name. A capacitor counts once on each listed net that it touches and not at all between two pieces of one net, a listed net with no piece fails, and values are read as ngspice reads element values (`10mil` reads 2.54e-4, `1meg` 1e6 and `1m` 1e-3). `make generator-first-cut` draws the block from the first cut's sizes with the same script and runs drc and lvs on it. Both run in `make test`. `doc/first_cut.md` gives the wiring of both placements.

The study blocks of the other two styles have scripts of the same form, `blocks/ro_inv5/layout.tcl` and `blocks/ro_starved5/layout.tcl`, and each draws the cell `ro_steal5` into `build/ro_inv5` or `build/ro_starved5`. The inverter style has no bias, so its script gives the generator no resistor, and the generator then draws no resistor and draws a bias line only where a device reaches it. At the committed sizes both study blocks passed drc and lvs in their sign-off, and `make studies` runs the guard-ring check and the disabled-state check on each after it. The generator also drew the inverter block at every combination of l_ring 1.0 and 8.0, w_n 0.42 and 0.84 and w_p 0.84 and 1.68, and the starved block at every combination of w_starve 0.42 and 4.4, l_starve 0.5 and 2.0 and w_main_n 0.42 and 1.25, and each of the 16 passed drc, lvs (`signoff run CONFIG --only drc,lvs` on scratch configurations at f2f89c5) and the guard-ring check. At the committed sizes (`bin/enaros wiring` on each study block's extracted netlist) the starved block's ring nodes lie within 13 % of their mean wiring (ring5 +12.9 %). In the inverter block ring5 lies 38.8 % above the mean and ring2 and ring3 16.4 and 15.8 % below it. Ring5 also reaches the buffer at stage 1's end. The study blocks are not held to `make wiring`.

## Guard rings and planted faults

Extraction does not see a missing guard ring, so `checks/guard_ring.py` reads the built GDS and the schematic (`make check-guard-ring` runs it on the block). It traces every p+ and n+ tap ring through its contacts and metal, and takes the rings on the net labelled `vss`, and the n+ rings on the net labelled `vdd` inside an n-well. Every NMOS diffusion must lie in the hole of such a p+ ring and every PMOS diffusion in the hole of such an n+ ring within its own well. A device is the set of gates on one diffusion island that share a gate net, and the count of each type must equal the schematic's. The check prints each device outside a ring and exits 1. It stops with exit 2 on an empty layout, a missing top cell, a missing label, a label that names two unjoined nets, one net that carries both supply labels, and an unreadable layout or schematic. Only labels of the top cell name nets, and rings that meet only at a corner do not count as closed.

`tests/guard_ring_test.py` draws small layouts (`tests/cases/guard_ring/draw.py`) and checks each case, and it also runs the check on the built block and on a copy with a notch cut into its NMOS ring. One case is a listed miss that fails as expected: a device with `m=2` in the schematic, drawn as two fingers on one diffusion, counts as one device. The check counts gate nets per diffusion island because the layout generator folds a single device into fingers that the schematic does not show.

The sign-off configuration plants three faults, each a patch in `tests/faults/` that signoff applies to a copy:

| Fault | Patch | Caught by |
|---|---|---|
| slew_flip | the jitter model multiplies the noise density by the squared net current | spec:model_agreement |
| starving_w8 | `w_starve` eight times wider, so both starving devices of every stage widen and no bias device does | spec:frequency |
| no_guard_ring | the layout generator leaves out the p+ ring around the NMOS row | `make check-guard-ring`, which prints "outside a guard ring" |

## Set-up and use

Two commands do everything on a fresh machine:

    make        # renders the netlist and the startup bench, draws the layout, runs the sign-off
    make test   # the test command: unit tests, generated files, layout, the LEF's pins, guard-ring cases, the generator on the first cut's sizes, sign-off, ring wiring, bench solver, static noise case, disabled state

`make studies` runs the studies that are too long for CI, each also a target of its own: `make study-window` (the window bench over 20 mismatch samples at tt), `make study-decision` (the jitter bench's charged runs on the extracted block at tt with the steal windows as built, held open, and cut off at every switch, in 6 min 41 s on two cores at b0a653a), `make study-blocks` (the whole sign-off of the study blocks ro_inv5 and ro_starved5, `doc/styles.md`) and `make study-reference` (ro_steal5's sign-off, then the reference's, and the comparison in `doc/reference.md`). The whole target took 30 min 30 s on two cores at 643248d, about 2 and 3 minutes of it the two study sign-offs, before the reference was added. `make study-reference` alone took 43 min 12 s on two cores at ccd2dff, of which ro_steal5's sign-off with its faults was about 26 minutes. The whole target has not been timed since. `doc/first_cut.md`, `doc/model.md` and `doc/styles.md` keep their figures. The decision study is of the steal windows, so it stops with an error on a schematic whose stages have no `vc`.

The project needs `signoff`, the sign-off command on the machine's PATH (see `signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `.ci/run` prints. The other tools are Magic, Netgen, KLayout, ngspice, Tcl 8.6 with tcllib and Python 3.11 or newer with KLayout's Python module (`klayout` 0.30.12 from PyPI), with the SKY130 kit under `$PDK_ROOT`, which must be set (the Makefile stops without it). The Makefile runs Python as `$PYTHON_EXE` where that is set, else as `python3`. `.ci/run` installs the Debian packages it needs and runs `make test` with an empty HOME.

## Repository

| Path | Contents |
|---|---|
| `kits/sky130.tcl` | device names, units, grid, supply and model lines per corner |
| `styles/` | `shared.tcl` (the ring, the enable stage's place, the bias and the buffer's last two inverters) and one file a style: `inverter.tcl`, `starved.tcl`, `stealing.tcl` |
| `layout/generator.tcl` | the layout generator (Magic): rows, channel routing, guard rings, rails and pins from a netlist and row orders |
| `blocks/ro_steal5/` | sizes, `layout.tcl` (the row orders for the generator), the rendered netlist and the LEF, and the reference's sizes, their generator `reference_sizes.tcl` and its rendered netlist |
| `blocks/ro_inv5/`, `blocks/ro_starved5/` | the study blocks of the inverter and current-starved styles: sizes, `layout.tcl` and the rendered netlist |
| `bin/enaros` | the command: `enaros render` (a block's netlist from a kit, a style and a sizes file), `enaros jitter` (the jitter bench), `enaros decision` (the decision-span study), `enaros noise-static` (the static noise case), `enaros wiring` (each net's wiring capacitance in an extracted netlist), `enaros compare` (two sign-off runs side by side) and `enaros lef-pins` (a LEF's pin directions and uses against the ports) |
| `enaros/` | the Tcl package: netlist rendering, the netlist reader (`netlist.tcl`, which every part that reads a SPICE netlist calls), limits reader, ngspice runs, waveform tables and crossings, stage fixtures, jitter model, trnoise sizing, jitter bench, static noise case, disabled-state check, window measurement, wiring sums, decision-span study, LEF pin reader |
| `benches/` | the osc bench, the generated startup bench and the window bench |
| `checks/` | `guard_ring.py`, the KLayout check of the guard rings |
| `signoff/` | locked limits, the project's rows (`project_sky130.toml`), the window rows (`window_sky130.toml`), one configuration a block and a study, pending list |
| `tests/` | tcltest files, `guard_ring_test.py`, `cases/` (our own inputs), `faults/` (planted bugs, as patches), `run.sh` (the body of `make test`) |
| `doc/` | first cut, jitter model, styles and study blocks, the hand-sized reference, design review |

## CI budget

`.ci/run` must end within 60 minutes on two cores. The times below are from one run of 2026-12-26 at commit 0ccdc7c, on an 8-core machine with `.ci/run` pinned to two cores and nothing else running (`taskset -c 6,7 env -i PATH=... PDK_ROOT=... PDK=... FLOW_HOME=... PYTHON_EXE=... HOME=... CI=true bash .ci/run` on a fresh clone of main, with the locked files beside it, so with an empty jitter cache).

| Step | Measured | Budget on two cores |
|---|---|---|
| Debian packages, where missing | none were missing | 3 min |
| unit tests (tcltest), the static case at 130 ps and its amplitude fault included, the render and disabled state of each style, the reference's rule, render and comparison, and the LEF reader | 3 min 38 s | 3 min |
| generated netlists (ro_steal5, the two study blocks and the reference) and startup bench | 1 s | 1 min |
| layout (Magic) and the LEF's pins | 3 s | 1 min |
| guard-ring cases (KLayout) | 8 s | 1 min |
| the generator on the first cut's sizes, with drc and lvs | 9 s | 1 min |
| signoff run: spec (27 osc, 8 startup, 8 window runs and the jitter bench), lock, drc, lvs, pex, lef, rebuilt and the faults slew_flip, starving_w8 and no_guard_ring | 30 min 40 s | 28 min |
| ring wiring and bench solver check | 1 s | 1 min |
| static noise case at the bench's step | 16 s | 1 min |
| disabled-state check | 17 s | 1 min |
| SG13G2 sign-off on the schematic | not built | 10 min |
| capped search | not built | 3 min |
| margin | | 6 min |
| whole `.ci/run` | 35 min 13 s | 60 min |

The spec check took 1532 s of the sign-off and the faults 307 s. That run drew 26.79 ps of period jitter against 26.87 ps predicted, with `reused_runs = 0`. The unit tests ran 38 s and the sign-off 2 min 40 s over their lines, and the margin took both. The same steps ran faster in the runs of 2026-12-25, with no change of the benches or the block since then: the run at 73a72bf, beside `make study-reference` and two trials, was green in 27 min 59 s (unit tests 161 s, sign-off 24 min 36 s with spec 1295 s and faults 180 s, 27.78 ps drawn). A run at a2724a2, with nothing else on the machine, was green in 27 min 43 s (unit tests 164 s, sign-off 1449 s, 28.59 ps drawn). A third at 99d324d, with the same code but for the comparison's file reading, was green in 29 min 11 s (sign-off 1553 s, 25.29 ps drawn). The run at 96e32b3, before the reference, with nothing else on the machine, took 31 min 3 s: 3 min 3 s of unit tests and 27 min 5 s of sign-off (spec 1376 s, faults 248 s, 28.00 ps drawn). The unit tests then ran 3 s over their line, and the styles' tests added about 26 s to them (design review, Y11). The study blocks are not in CI. Their sign-offs took about 2 and 3 minutes each in `make study-blocks`, which ran 5 min 32 s in all on two cores at 6d69db5. An earlier run at 33d3b5f, on cores 0 and 1 while the studies and a review ran on other cores, took 33 min 58 s.

At 66dd498 the spec check took 1264 s of the sign-off and the faults 176 s. The jitter bench at tt ran for 9 min 34 s of the spec check, sharing the two cores with the corner benches, against 26 min before its charged runs were cut. That run drew 27.37 ps of period jitter against 26.87 ps predicted, with a floor of 0.59 ps and `reused_runs = 0` (trnoise does not repeat, so it is one draw). The slew_flip fault read all six charged and noise runs back from the cache. Alone on two cores the jitter bench took 6 min 32 s, against 14 min 26 s for the bench as it was at c309713 on the same extracted netlist, each with an empty cache (`signoff sim signoff/ro_steal5_sky130.toml jitter --corner tt`, at 62e92d9 and c309713). Of its 392 s, the noiseless run took 27 s, the thresholds and fixtures 7 s, the reference run 9 s, the two charged runs 76 s and the four noise runs 267 s (277 s at c309713, run beside it).

Runs of the same kind took 27 min 1 s at 66dd498 and 30 min 51 s at 27297be (27 min 48 s of it the sign-off, drawing 28.21 ps). The run at 0ccdc7c leaves 24 minutes for the SG13G2 sign-off and the capped search, and the one at 73a72bf 32 minutes. The SKY130 and SG13G2 sign-offs together must stay under 42 minutes, so SG13G2 may take up to about 11 minutes (42 less the 30 min 40 s of the run at 0ccdc7c) before its jitter bench falls back to fewer sensitivity cells where h is flat, keeping every edge (design review, Q5). On the schematic of ro_steal5 the jitter bench took 78 to 88 s on two cores. One run on the extracted cell at typical took 9.4 s for osc, 17.9 s for startup and 45 s for window on one core, and a window run at ff_cold 33 s (copies of a CI run's folders before the resize of design review B7 and B8, `taskset -c N ngspice -b run.sp`, four side by side). Of the 27 osc runs, 20 are the mismatch samples of the frequency_spread and duty_mismatch rows. Any change of the block's sizes times `.ci/run` again, because the jitter bench's cost follows the ring's period.
