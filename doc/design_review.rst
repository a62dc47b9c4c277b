Design review
=============

Findings against the plan, first from the review of the architecture (R1 to R13) and of its later changes (N1 to N3), then from a second reading of the plan (S1 to S3), from building the first cut (B1 onwards), and from the reviews of the stage repair (V), the window repair (W), the jitter model as built (M) with the repairs that followed its review (D1 to D3) and their own review (E1 to E5), the guard-ring check with the sizes that the starving_w8 fault needed (G) and the longer bias devices (H), with the rows L1 to L3 from the layout and matching repair and K1 to K11 from its review, the netlist reader and cheaper jitter bench (J1 to J4) with the plan review's Q4 and Q5 and the change's own review (F1 to F5), the review of the search plan (P1 to P5) with the review of the styles change (Y1 to Y15), and the plan review's Q3 with the rows from building the hand-sized reference (T1 to T4) and its review (C1 to C9). Each row names the case that fails, how serious it is, what was done, and the test or run that covers it. A row whose test comes with a later part names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A starving_w8 fault that widens only the starving PMOS speeds up the rising edges alone, so the patched ring stays inside the frequency window and the fault is missed.
     - serious
     - Both starving devices of every stage take their width from ``w_starve`` (the PMOS at ``p_ratio`` times it); no bias device uses it. The limiter and control starving device are ratios of it too, so the whole stage scales.
     - The starving_w8 fault in ``signoff run`` (faults check), which must take the frequency row out of the window at some corner. The patched ring's typical frequency is in ``doc/first_cut.md``.
   * - R2
     - Negating the slew changes nothing because I_net enters squared, and negating the whole term makes the variance negative and the command crash, which is no catch.
     - serious
     - The slew_flip patch inverts the slew term, so the squared current multiplies the density, and the model reports a negative variance as an error.
     - The slew_flip fault in ``signoff run``; ``tests/jitter.test`` (model-slew-flip moves the prediction more than a factor of 2 on the committed edges, model-negative).
   * - R3
     - With the generator's default ``guard 1`` every device has its own ring, so a check still passes with the row ring deleted, and also on an empty GDS.
     - serious
     - Every device is drawn with ``guard 0``; the rings are drawn by their own procedures in ``layout/generator.tcl``. ``checks/guard_ring.py`` traces each ring through contacts and metal to its label, requires the schematic's device count per type, and stops with an error on an empty layout, a missing top cell or label, and an unreadable layout or schematic.
     - ``tests/guard_ring_test.py`` in ``make test`` (the built block passes; no row ring, a gap, a device in an unwired ring outside the row, an empty GDS and the built block with a notch in its NMOS ring fail), and the no_guard_ring fault in ``signoff run``.
   * - R4
     - The kit's flicker noise makes ``.noise`` integrate several times the white trnoise in the static case, and reading S_i low in frequency inflates the prediction.
     - serious
     - S_i is the white part of the fixture's density, the total less every device's flicker generator, read over the lowest decade flat within 5 %. The static case has a 5 fF load and one band-pass in both runs. Its flicker corner lies near 59 MHz, not 4 MHz, so no band fits between a decade above it and 1/(20 T), and the ``.noise`` side drops the flicker generators too (M2).
     - The static noise case in ``make test``; ``tests/noise.test`` (floor, static case, amplitude_no2 patch).
   * - R5
     - The reference signed off as a variant of the block's configuration doubles the sign-off time and inherits a fault that patches a file it never reads.
     - serious
     - The reference gets its own configuration without faults, run from ``make studies``.
     - Part: hand-sized reference, pending.
   * - R6
     - The plan's simulations cost 70 to 106 minutes on two cores against a 60-minute CI.
     - serious
     - Every transient and operating-point deck runs on KLU and saves only what it measures. osc skips two periods after enable and measures ten, running in 50 ns steps until it has them (1.5 us at most), so the ring at typical stops near 250 ns instead of 0.8 us. One osc run at typical went from 94 to 6 s on one core, one startup run from 81 to 12 s. The CI budget is kept in the README from timed runs.
     - The timed ``.ci/run`` in the README; ``enaros/check_solver.tcl`` on every bench run in ``make test``; ``tests/osc.test`` (rings at 21 and 19 MHz).
   * - R7
     - A search with no passing point walks its whole grid, 45 minutes for one style.
     - serious
     - The search will screen from one batched ``.op`` and stop at 40 simulated candidates.
     - Part: sizing search, pending.
   * - R8
     - The jitter command addresses stage nodes by schematic names that the flat extracted netlist does not have, so its sources land on floating nodes.
     - moderate
     - The command looks each node up in the netlist it is given and fails naming every missing one. The sources go inside a copy of the cell on the nets ``ring1`` to ``ring5``, which keep their names after extraction.
     - ``tests/jitter.test`` (nodes-flat, nodes-hierarchical, nodes-missing); the jitter bench with and without ``--schematic``.
   * - R9
     - The Verilog-A model has no period jitter, because OpenVAF refuses the random functions and ``white_noise`` makes no transient noise.
     - moderate
     - The model will take a jitter input driven by a seeded ``trrandom`` source.
     - Part: Verilog-A model, pending.
   * - R10
     - Two styles 10 % apart in jitter per area swap order in about one 150-period run in nine.
     - moderate
     - The rank study will lengthen close pairs or report them as tied.
     - Part: ranking study, pending.
   * - R11
     - Pulling the bias down on disable freezes the ring with nodes near threshold and the control inverters in shoot-through.
     - moderate
     - The bias runs while en is low and the NAND alone stops the ring, so every node settles at a rail.
     - The startup bench at every corner; ``enaros/check_disabled.tcl`` in ``make test``.
   * - R12
     - A bias resistor of a few hundred kilo-ohms in ``res_high_po`` takes about 650 um2 and breaks the area row.
     - moderate
     - The bias resistor is ``res_xhigh_po`` of 0.35 by 34 um.
     - The area row on the layout.
   * - R13
     - The CI corners barely move the xhigh resistor and never reach the peak supply current.
     - moderate
     - The crossings run outside CI will take both resistor extremes and fast and hot at high supply. The corner ff_cold_rhigh already runs in CI (S1).
     - Part: corner crossings, pending.
   * - S1
     - The stolen current is set by the switch alone and does not track the resistor-set charging current, so fast devices at -40 C with high resistance steal more than the charging current and the ring stalls, at a corner the rows never run. Held for the plan by hand estimate; not simulated on the plan's topology.
     - serious
     - The switch ``xmsw`` is in series with ``xmlim``, an NMOS mirrored from the bias, so the stolen current is a fixed share (about 60 %) of the charging current. The project's configuration adds the corner ff_cold_rhigh (ff, 1.98 V, -40 C, high passives).
     - Every row of ``signoff/ro_steal5_sky130.toml`` at ff_cold_rhigh on the extracted layout.
   * - S2
     - The search's frequency screen assumes equal halves of each edge, so a strongly stealing cell is estimated far above its real frequency and never simulated, and the search returns a larger, weakly stealing cell.
     - moderate
     - Not built yet. The rule (add the plateau's time, from its voltage span and net current, to the stealing style's estimate) is written into the sizing search's pending row.
     - Part: sizing search, pending, with a test that keeps a strongly stealing cell on target.
   * - S3
     - Nothing fails when the disabled state is wrong, since no row limits the disabled figures and the startup bench never stops a running ring.
     - serious
     - The startup bench also stops a running ring and prints ``idd_stop_ua`` and ``stop_level_pct``. The rows disabled_level and stopped_level (at most 5 % of vdd) are in the project's configuration, and ``make test`` fails where either disabled current exceeds 1.1 times the bias current probed on the schematic at that corner.
     - The two rows in ``signoff run``; ``enaros/check_disabled.tcl`` and ``tests/disabled.test``.
   * - B1
     - The window inverter's input. With the plan's input (the previous stage's input) the window stays open for the whole high phase, so each stage steals for half a period (worked by hand). With the next stage's output, a simulation showed the stage ahead of the NAND stealing at rest, because the NAND forces its next stage high too.
     - serious
     - First mended by taking the next stage's first control node ``a``, which V1 then showed to close too early. The window now closes on the stage's own output through a detector whose threshold lies above the next stage's (V1). The stage's own output is high whenever it rests high, so the window is shut at rest, enabled or not, and a transmission gate and a pull-down keep ``vc`` driven.
     - The startup bench's disabled figures at every corner; the window bench at every corner.
   * - B2
     - ngspice runs two OpenMP threads a run unless ``num_threads`` is set, and signoff's run folders carry no ``.spiceinit``. Two parallel runs on a two-core CI then ask for four threads. A run at typical took 13.0 s of CPU for 7.0 s of wall time.
     - minor
     - Every bench sets ``num_threads=1`` in its control block, and ``enaros`` writes it into each run folder's ``.spiceinit``.
     - Not covered by a test. Seen in a timing run on a copy of the osc deck (7.1 s of CPU with the setting).
   * - B3
     - A bench loop that waits for edges never ends when its vectors are missing. Vectors made by ``let`` after ``op`` belong to the operating-point plot and are not seen once ``tran`` opens its own, so every step of a ``while`` loop failed and the run went on for 10 minutes before it was stopped.
     - moderate
     - The benches step with ``repeat`` and ``break``, with a fixed count of 50 ns steps up to 1.5 us, and make their loop vectors after ``tran``.
     - ``tests/osc.test`` runs both benches on test rings; the osc and startup runs in ``signoff run``.
   * - B4
     - The layout generator's placement search ran without end when every position of a device pair closed a cycle of channel constraints. Pairing the closing detector's PMOS with its long NMOS did that, since their gate and drain columns no longer line up.
     - moderate
     - The detector's PMOS is placed unpaired. The search now stops with an error naming the devices after 20 search windows without a legal position, whether it got there by shifts or by steps.
     - Not covered by a test. Seen once, when ``make layout`` ran for 12 minutes before it was stopped. With the pair restored on the third try's sizes, the search stopped in 3 s with "no place for xstage1/xmhn and xstage1/xmhp" (a copy of the script, run by hand).
   * - B5
     - A threshold sweep that forces a ring node can pass through a second switching event at the same input. With the first cut's control path free, a stage and the next one's control node formed a latch (five crossings at tt on the extracted layout). With en high, the NAND's current into a forced ring1 flipped by about 27 uA at stage 2's threshold, and the drop on the extracted rails moved ``vbn`` by 0.4 mV, enough for three crossings.
     - moderate
     - The window bench holds every ``vc`` low through 1 Ohm during the sweeps and sweeps stages 2 to 5 with en low, so the NAND holds ring1 high. Stage 1 is swept with en high and ring5 alone forced.
     - Every window run in ``signoff run`` fails on a sweep with more than one crossing; ``tests/window.test`` (cases several-crossings, no-crossing).
   * - B6
     - A probe on a node that the netlist lacks makes a new node held at 0 V in ngspice instead of an error, so a window bench on a netlist without ``vc`` would measure a window that never opens.
     - moderate
     - ``enaros/window.tcl`` fails a stage whose ``vc`` moves by less than 1 % of vdd over the run and names the node.
     - ``tests/window.test`` (deck-missing-node, idle-window).
   * - B7
     - With the first cut's sizes the starving_w8 fault ran 122.4 MHz at tt on the extracted layout, inside the window, and drew 154.6 uA against 45.9 uA. The 0.5 / 1.0 um main inverters, not the starving devices, limited the stage current once it rose, so the frequency did not follow ``w_starve``.
     - serious
     - The main inverters went to 1.25 / 2.5 um and ``w_starve`` to 4.4 um, which keeps the ring near 43 MHz. The patched ring now runs 226.2 MHz at tt and leaves the window at six of the seven corners. At sf_cold_low it runs 172.1 MHz, inside the window (``doc/first_cut.md`` gives the runs).
     - The starving_w8 fault in ``signoff run``.
   * - B8
     - Once the frequency follows the starving current, the bias mirror's mismatch moves every stage at once. With 1.0 / 0.5 and 2.0 / 0.5 um bias devices the frequency spread over the 20 samples at tt went from 9.0 to 14.7 %, and the duty cycle reached 59.4 % against the 60 % row.
     - serious
     - The bias devices got a length of their own, ``l_bias`` = 1 um, at 2.0 and 5.0 um width, so each has four to five times the area. The spread fell to 4.3 % and the duty cycle stayed within 46.2 to 49.8 % (``doc/first_cut.md``).
     - The duty_mismatch row and the stretch row frequency_spread in ``signoff run``.
   * - V1
     - The window closes when the output reaches the next stage's control-inverter threshold, which sits below the main threshold at 13 of 15 corners (0.683 against 0.740 V at sf). At sf four of five stages close the window 6 to 23 mV before the crossing, and the fast turn-off of ``vc`` kicks the output back by 50 to 105 mV through the switch's gate-drain capacitance, so the output crosses the threshold twice on every rising edge and the plateau misses the crossing.
     - serious
     - The window now closes on the stage's own output, through an inverter with a strong PMOS and a weak, long NMOS (``xmhp``/``xmhn``, 2.0 / 0.15 and 0.42 / 2.0 um). The starved main inverter switches a little below vdd minus the PMOS threshold, so both thresholds follow the PMOS, and the detector's sits 60 to 269 mV above the main one at the seven corners and 6 and 11 mV above at ss and fs at -40 C and 1.62 V (DC sweeps on the schematic). The pull-down of ``vc`` is weak (``xmpd``, L = 0.5 um) and the kick on the output stays under 10 mV. The rows window_close (at least 100 mV, about four times the 25.6 mV sigma of a stage threshold over 20 mismatch samples at tt, from ``make study-window``) and recrossings (at most 0) hold at every corner.
     - The window bench at every corner in ``signoff run``; ``tests/window.test``.
   * - V2
     - The control starving device at L = 0.15 um carries 8 to 13 times the main charging current, so the window opens after a fixed gate delay rather than a bias-tracked time. At sf, -40 C, 1.62 V with low passives two stages open 19 and 59 mV after the crossing and cross at full slew.
     - moderate
     - The opening inverter is starved by a mirror device (``xmcs``, L = 0.5 um, 1.5 times ``w_starve``, the main starving PMOS's current), and its PMOS is as wide as the main PMOS, so ``a`` starts rising with the output and reaches mid-supply on a few femtofarads while the output still has most of its way to go. The crossing is the corner sf_cold_low of the project's configuration, and the row window_open (at least 100 mV) holds there and at every other corner. Before the change, on the extracted layout at the first cut's sizes, stage 1's window never reached vdd/2 at tt, ss_hot, sf and sf_cold_low, and the least open margin elsewhere was -215 mV.
     - The window bench at every corner in ``signoff run``, the corner sf_cold_low included.
   * - V3
     - Mismatch at typical: 20 samples gave frequency sigma over mean of 16 % against the stretch row's 5 %, and two samples at 61.9 and 61.6 % duty, above the binding duty row, which CI ran without samples.
     - serious
     - The project's configuration adds duty_mismatch, the duty row over the same 20 samples, held to 44 to 56 %. The spread comes from the single bias mirror. The bias devices grew in two steps (B8, then 3.0 / 1.5 and 7.5 / 1.5 um with a 39 um resistor). The duty cycle now runs from 45.5 to 51.1 % with the configuration's draw and from 47.1 to 51.1 % with the review's (``--seed 2412``, three samples above 60 % at first), and the frequency spread is 3.46 and 2.94 % (``doc/first_cut.md``).
     - The rows duty_mismatch and frequency_spread in ``signoff run``. The review's draw is not in CI.
   * - V4
     - The stolen share of the charging current is 0.44 to 0.66 across corners in the running ring, not a fixed share, because the limiter and the starving PMOS sit behind different mirrors at different drain voltages. The per-edge noise term moves about 2.7 times.
     - minor
     - Open. No stall was found at any of 19 corners and crossings; the model must read the share per corner.
     - Reviewer's simulation; part: jitter model, pending.
   * - V5
     - The buffered duty cycle is 52.6 to 56.8 % over 22 corners and crossings, outside the 47 to 53 % target, and the skewed second buffer inverter is a fixed offset that tracks no corner.
     - minor
     - The second buffer inverter is 0.84 / 0.42 um, the ratio of the third, so the buffer adds no skew. Over the eight corners of the sign-off run the duty cycle is 47.5 (sf_cold_low) to 52.7 % (ff_hot_low), and 48.9 % at tt.
     - The duty row at every corner in ``signoff run``; the 47 to 53 % target itself is not a row.
   * - W1
     - Supply current at ff, 125 C, 1.98 V with low passives: 112.4 uA on the extracted layout of the window repair's third try (102.8 uA on the schematic), over the 100 uA limit. The control, detector and gate inverters conduct through while their inputs pass mid-rail on the slow edges, 43 uA of it on the schematic. The first cut drew 104.7 uA there.
     - serious
     - The larger detector of the fourth try brought it to 101.9 uA (the same extracted deck). The crossing is now the corner ff_hot_low, where the block draws 96.3 uA with the 39 um resistor and the bias devices of V3.
     - supply_current at ff_hot_low in ``signoff run``.
   * - W2
     - Frequency below 20 MHz under mismatch at ss, -40 C, 1.62 V: 15.2 and 17.1 MHz in 2 of 10 samples with high passives (31.5 MHz without mismatch), 17.7 and 19.6 MHz with nominal ones. The frequency follows the bias line ``vbp``, so the bias mirror sets the spread, and the wide window lets the stolen current act on most of the edge. This extends V3.
     - serious
     - Not fixed by the window repair, whose fourth try lowered the nominal frequency there to 28.1 MHz. The bias devices of B8 cut the spread: over the configuration's 20 samples the crossing ran 25.5 to 29.8 MHz with high passives and 29.0 to 33.8 MHz with nominal ones. The review's own draw of ten samples was not run again.
     - The crossing's mismatch run (G2); enaros:crossings in ``signoff/pending``.
   * - W3
     - Open margin under mismatch at -40 C, 1.62 V: 42 mV least over 10 samples at ss with nominal passives (mean 104, sigma 40 mV, judged on the switch current), 59 mV at sf_cold_low.
     - moderate
     - The fourth try opens earlier against the slower output: without mismatch the open margin went from 182 to 288 mV at sf_cold_low and to 319 mV at ss, -40 C, 1.62 V. Mismatch at the cold crossings was not run again.
     - window_open at sf_cold_low in ``signoff run``; the mismatch at the cold crossings is in enaros:crossings.
   * - W4
     - The third try's detector sat 16 and 4 mV below the next stage's threshold by DC at ss and fs at -40 C, 1.62 V, so its close margin came from the delay of the detector chain alone. With 60 fF more on a stage output the close margin fell to 27 mV, and with 200 fF to 6 mV.
     - moderate
     - The detector is now 2.0 / 0.15 and 0.42 / 2.0 um and lies 6 to 269 mV above the main threshold at every corner and cold crossing run (V1). The larger detector costs 11 % of the frequency at typical.
     - window_close at every corner in ``signoff run``.
   * - W5
     - The bench's definitions can hide a broken window. The opening is taken where ``vc`` passes vdd/2, which at -40 C and 1.62 V comes before the switch conducts (54 mV of margin overstated without mismatch, 134 mV in one sample) and after it at hot, fast corners. A threshold taken with the stage's own switch free reads up to 16 mV low. A scratch script left edges with other than one opening out of its worst figure.
     - minor
     - The bench holds every ``vc`` low during the sweeps, so the threshold is taken with the switch off, and ``enaros/window.tcl`` fails an edge with no opening, two openings or no closing. The opening stays at ``vc`` = vdd/2, because a switch current needs a probe in the block or a device current, which signoff renumbers in the extracted netlist. The 100 mV margin covers the offset without mismatch.
     - ``tests/window.test`` (never-opens, opens-twice, never-closes); the offset of the opening definition is not tested.
   * - W6
     - The window is wide. On stage 3 it runs from about 0.45 to 0.66 V up to 1.07 to 1.54 V and steals over 57 to 76 % of the 10 to 90 % rise, so the rise is 38 to 48 % longer and the ring 22 to 25 % slower than without stealing. The slew at the crossing is still 0.40 to 0.58 of the slew without stealing. Late in the window the net slew falls to 0.05 V/ns on stage 5 at sf_cold_low, so a higher detector would stall the ring.
     - minor
     - Kept, because a narrower window trades against W3. The README and the first cut describe the window as built, and the jitter model must take the window as built, not the plan's.
     - The sf waveform in the closing note of the repair; enaros:jitter_model in ``signoff/pending``.
   * - W7
     - The template said the long pull-down makes ``vc`` fall slowly. ``vc`` falls from 1.87 to 0.01 V in about 0.25 ns at tt and overshoots vdd by 70 mV at the close. The kick on the output is at most 9.3 mV (13 mV under mismatch).
     - minor
     - The comment and the first cut now say what it does.
     - Reading; the reviewer's waveform at tt.
   * - N1
     - Applied to the fixture and static-case decks, "every deck uses KLU" stops each ``.noise`` run, since ngspice 45 refuses noise analysis under KLU and writes no noise plot. The model gets no S_i, model_agreement has no figure and slew_flip can catch nothing.
     - serious
     - Transient, DC and ``.op`` decks run on KLU. The fixture and static ``.noise`` decks pass SPARSE to ``ngspice::run``, which fails a run whose log names another solver than the one asked for.
     - The static case in ``make test`` and the jitter bench in ``signoff run``; ``tests/solver.test``.
   * - N2
     - A floor run without the noise sources also loses their breakpoints. At the osc bench's 200 ps cap the ring showed 12.1 ps of period spread over 50 periods, and at 80 ps it ran on a grid 4.4 times coarser than the noisy run's, so the floor would not be the noisy run's floor.
     - serious
     - The floor run keeps every source at the same T with zero amplitude. At 138 ps its spread is 1.2 ps on the extracted block, against 26.8 ps with noise, and the command fails when the floor reaches a tenth of the noisy figure.
     - ``noiseless_jitter_ps`` from the jitter bench; ``tests/jitter.test`` (floor-inside, floor-past).
   * - N3
     - trnoise interpolates linearly, so its density is 2 A^2 T sinc^4(pi f T). With one RC pole at 1/(10 T) the transient reads 13 % below ``.noise`` with a correct source and fails the 10 % static case.
     - serious
     - The static band has two poles at 1/(20 T) on top (and two at a tenth of that below), which costs about 1 % of the band's power. The RC convention test takes the sinc^4 loss into its expected figure.
     - The static case in ``make test`` (0.2 to 2.1 % over six runs at 130 ps); ``tests/noise.test`` (the RC test and the amplitude_no2 patch, 38 to 41 %).
   * - M1
     - The plan's model, with theta from the input's threshold crossing to the output's, predicted 44.4 ps on the extracted block at tt against 28.3 ps from trnoise (57 %, over the 40 % of model_agreement), while it held within 1.2 % on the schematic. A charge put on a rising output moved the ring's phase by 1/(6.1 to 7.1 uA) per coulomb against the fixture's 1/(4.1 uA). With the extracted coupling capacitors grounded the model still missed by 57 %, and with no diffusion areas by 74 %, so neither is the cause, and the cause is not known.
     - serious
     - A change to the plan. The bench measures the phase step of a small charge on every edge, at cells of a quarter theta from half a theta before the input's crossing to half a theta after the output's, and theta_eff = theta I_net^2 sum(h^2) / 4 takes theta's place (figures in the model document). The charged runs were first eight runs of one cell each at a 20 ps cap, and are now two runs of four cells each (J2 to J4). The decision-span study refutes the working explanation that charge after the steal window's closing sets the gap. As built the window closes after the last cell (1.85 theta on stage 3), with every window held open to the end of its edge 1/h inside the span stays 1.54 times I_net on the rising edges, and with every switch cut off it is 1.56 times (the model document, "The decision span"). The cause is still open. The rising node's slope dips at the next stage's threshold, where the fixture reads I_net, and the output conductance is too small to matter.
     - model_agreement in ``signoff run``; ``tests/jitter.test`` (fractions, plan-\*, charged-deck, sensitivity-value, sensitivity-wrong-way, sensitivity-outside, sensitivity-lost, effective-theta, model-hand-example); ``make study-decision`` and ``tests/decision.test``.
   * - M2
     - The static case's stage, self-biased at its threshold, has its flicker corner near 59 MHz, not 4 MHz. A band a decade above it and below 1/(20 T) does not exist, and against the total ``.noise`` with flicker the transient would read about 18 % low.
     - moderate
     - The band runs from 1/(200 T) to 1/(20 T) with two poles each side, and its ``.noise`` side leaves out every flicker generator, as S_i does. The total with flicker (32 % of the band's power at 138 ps) is printed.
     - The static case in ``make test``; ``tests/noise.test``.
   * - M3
     - The trnoise cache key hashed only our own included files, so a change to a model file, to ngspice or to the period measurement would have reused an old draw without a word, and every scratch run of the command filled the sign-off's cache.
     - moderate
     - The key follows every ``.include`` and ``.lib`` from the header, and takes in ``ngspice -v`` and ``jitter.tcl``. Only the sign-off bench passes ``--cache``, and each reuse is printed.
     - ``tests/jitter.test`` (key-paths, key-pdk-file, key-missing-include, cache-hit, cache-count, cache-garbled); the slew_flip fault reads the runs back.
   * - M4
     - One source per ring node carried the plain mean of the rise and fall densities, 4.6 to 5.0e-24 A2/Hz, while the rising edges that carry 95 % of the variance make 3.4e-24. Model and transient were both inflated by about 16 % (44.43 against 38.16 ps from each edge's own density).
     - moderate
     - Each stage's density is the mean of its edges' densities weighted by theta_eff / (2 I_net^2), so the ring's predicted variance is what each edge's own density gives, and the source carries the same value.
     - ``tests/noise.test`` and ``tests/jitter.test`` (weighted-mean, weighted-mean-zero, model-committed-edges).
   * - M5
     - The fixture's extracted capacitors sit across the forcing source or on inner nodes, so they change neither I_net nor S_i, which is read at 1 to 10 kHz. Without them the stage 3 rising fixture gave the same figures to 12 digits.
     - minor
     - Kept, as the plan asks. The model document says that they do nothing here.
     - The reviewer's fixture deck without the capacitors.
   * - M6
     - Counting charge only between the input's crossing and the output's leaves noise out. On ring3 of the schematic 15.7 % of the period's squared sensitivity lies outside those spans, and h is still 0.77 of 1/I_net 85 ps after the crossing. On the extracted block the tails add about 26 % of variance.
     - moderate
     - The cells now run from half a theta before the input's crossing to half a theta after the output's. Charge further out is still not counted.
     - The agreement figures of the jitter bench; ``tests/jitter.test`` (fractions, sensitivity-outside).
   * - M7
     - A fixed 60 ps step and a 20 ps pulse do not scale. On a ring with 30 ps edges the charge would swing the node past vdd, and the pulse would be as wide as theta.
     - moderate
     - Each charge is sized for a step of 3 % of its edge's theta, and the pulse is at most theta/16 wide. No fast ring has been run yet.
     - ``tests/jitter.test`` (charges-signs); the SG13G2 and inverter rings are still to come.
   * - M8
     - Rising and falling steps did not cancel, so the ring drifted by up to 107 ps before the last charge of a run, and the last edges took their charge at the wrong fraction (0.23 in place of 0.125 of theta on the schematic).
     - minor
     - Each charge takes the sign that keeps the predicted drift nearest zero, and is placed where the drift so far has moved its edge.
     - ``tests/jitter.test`` (charges-signs, charges-same-sense).
   * - M9
     - The cache key left out ``enaros/ngspice.tcl``, which writes each run's ``.spiceinit``, and took ngspice's version line, which is the same for every build of ngspice-45, so a changed start-up file or simulator would have reused old results.
     - moderate
     - The key hashes the ngspice binary, its ``spinit`` and code models, ``ngspice.tcl``, ``wave.tcl`` and ``jitter.tcl``, besides the deck and every file that the deck reaches. The charged runs are cached the same way.
     - ``tests/jitter.test`` (key-paths, key-pdk-file, key-missing-include, sensitivity-cache-hit, sensitivity-cache-size).
   * - M10
     - Just outside an edge's span h changes sign (-0.015 of 1/I_net 1.35 ns after a rising crossing), so the check that failed a charge moving the ring the wrong way would have stopped the bench once the cells reached outside.
     - minor
     - The check stands only inside the span. Outside it h keeps its sign and only h^2 counts.
     - ``tests/jitter.test`` (sensitivity-wrong-way, sensitivity-outside).
   * - D1
     - The startup bench's fixed 200 ps step is a large part of a fast ring's period, and the scatter of its periods reads as an unsettled start. A plain test ring at 3 fF a node (about 1.3 GHz) scattered by up to 11 % and gave cycles = 23. The schematic of ro_steal5 gave 22 at 243 MHz on earlier sizes. At present sizes it runs at 74 MHz and gives 1, so the block no longer shows it.
     - moderate
     - A ring whose final period is under 12 ns (60 steps of 200 ps) runs again from enable with the step held to a 60th of its period, and its cycles are counted on that run against a band of 5 % of its final period. The bench prints both. At a 60th the test ring's periods scatter by 0.02 % and it gives 1. Slower rings keep their first run, so no figure of the extracted block moved at any of the eight corners. The schematic of ro_steal5 takes the second run at ff_hot_low (175 ps) and ff_cold (193 ps) and gives 1 at both.
     - ``tests/osc.test`` (startup-fast, startup-just-fast, startup-just-slow, startup-19mhz); the startup bench in ``signoff run``.
   * - D2
     - On the schematic at tt the jitter bench's numerical floor was 1.63 ps at an 89 ps noise step, against draws of 17.08, 17.08 and 15.67 ps, so the floor check (a tenth of the noisy figure) failed on a low draw. On the extracted block the floor was 1.63 ps against 26 ps.
     - moderate
     - On the schematic the floor came from the output buffer. In copies of the floor run the periods of ``out`` spread by 1.61 ps and those of ``ring1`` by 0.21 ps, and a cubic crossing fit left 1.45 ps, so neither the ring nor the crossing interpolation set it. The default truncation error tolerance lets the buffer's fast edge land a picosecond or more off from period to period. The noise runs now use trtol 2, which takes the schematic's floor to 0.60 ps and costs no measurable time on the extracted block, where trtol 1 would cost 2.5 % (the model document, "The trnoise sources"). The check is unchanged.
     - Three schematic draws with the cache emptied (``signoff sim ... jitter --schematic --corner tt``), in the README; the jitter bench in ``signoff run``; ``tests/jitter.test`` (noise-deck).
   * - D3
     - Cutting the charged runs to the rising edges, with the plain theta on the falling ones, would save about 40 % of the charged runs' time, but at present sizes the falling edges' theta_eff is 1.27 to 1.57 times theta, from the cells outside the span and from 1/h 3 to 13 % under I_net inside it, and the falling edges carry 87 % of the variance. The model would drop from 26.75 to 23.46 ps.
     - moderate
     - Not done. The bench keeps eight cells on every edge, and its cost is unchanged.
     - ``make study-decision`` (falling-edge table in the model document).
   * - E1
     - The first no-stealing case of the decision study held ``vc`` at 0 V with an ideal source, while the transmission gate stayed on below the detector's threshold and tied ``a`` to it. At ring3's crossing ``a`` sat at 0.047 V against 1.68 V with the switch cut, the supply current was 46.9 against 40.9 uA, and the input of the fixture moved from 0.635 to 0.558 V. The document's no-stealing figures carried it (I_net 26 to 28 % above as built, against 17 to 22 %, and 7 % of jitter for the window, against 4.5 %).
     - moderate
     - The case now puts the gate of every transistor on a piece of ``vc`` on vss, and only its fixtures hold ``vc`` at 0 V. The study was run again at 7666a1d. The verdict stands, with 1/h 1.56 times I_net on the rising edges.
     - ``tests/decision.test`` (off-cut, off-no-switch, run-stand-in); ``make study-decision``.
   * - E2
     - Figure slips in the model document and the README (the held-open closing at 1.99 for 1.97 theta, a slope of the no-stealing run, two ranges, the study's time), and the rising edges' variance put down to S_i and theta while h counts as much.
     - minor
     - Corrected from the run logs, and the attribution names S_i, theta and the sum of h^2.
     - The model document's study section.
   * - E3
     - The bench took the thresholds from the last sample of ``vbp`` and ``vbn``, which swing from 0.664 to 0.675 V over a period, so the same bias gave thresholds 0.905 to 0.927 V in the three cases of the decision study. The shift, about 1 % of theta, is of the order of the held-open effects.
     - minor
     - The thresholds take the bias lines' time mean from the third rise of ``ring1`` to the last. On the extracted block at tt that moved both thresholds down by 0.4 mV and the prediction from 26.7459 to 26.7475 ps with the old charged runs.
     - The old bench with the new thresholds on the same extracted netlist (``bin/enaros jitter`` at d9d011b); ``tests/jitter.test`` (mean-ramp, mean-triangle, mean-no-span, mean-outside, mean-lengths).
   * - E4
     - When the startup bench's second run on a fast ring stops short of 25 rises, no cycles figure is printed and the log holds only ngspice's failed measures.
     - minor
     - The second run counts its rises as the first does and says when they are too few. It cannot pass a figure either way, since the row fails on a missing value.
     - ``tests/osc.test`` (startup-too-slow covers the first run's message). No test makes the second run stop short.
   * - E5
     - ``decision::run`` was tested only by running the study, so its ratios, its predictions and the fixtures' switch voltage had no test.
     - minor
     - A test runs it on fixed stand-in edges with the model steps stubbed, and checks the three netlists, the 0 V handed to the cut case and the printed figures against hand values.
     - ``tests/decision.test`` (run-stand-in).
   * - J1
     - ``enaros/wiring.tcl`` and ``enaros/fixture.tcl`` each read extracted netlists with a number parser of their own. The fixture read ``10mil`` as 0.01 where ngspice reads 2.54e-4, stopped on ``1.2.3`` with a Tcl error that named neither value nor file, and dropped ``vss``, ``gnd`` and ``0`` where the wiring sums did not. The search's wiring term is to be fitted from these sums.
     - moderate
     - One reader, ``enaros/netlist.tcl``, which the wiring sums, the fixtures, the jitter bench's node finder, the decision and static cases, the startup bench and the layout generator call. Numbers are read as ngspice 45 reads element values, a value or line it cannot read fails with file and line, and a listed net with no piece fails. The fixtures now ask for each stage's nets by name.
     - ``tests/netlist.test``; the wiring table and the stage capacitances before and after, identical; the jitter bench's per-edge lines on the same extracted netlist at c309713 and at the reader's commit 5028f63, identical.
   * - J2
     - With forty charges in one run and one balance of the drift over both directions, the ring wandered from where the later charges were aimed, by up to 0.079 theta, because an inner rising edge moves the ring by about 0.65 of the aimed step and a falling one by about 1.1. The prediction read 27.31 ps against 26.75 ps from the old bench.
     - moderate
     - The signs balance each direction on its own. The worst placement error is now 0.041 theta, against up to 0.043 theta in the old bench's runs of ten charges, and the prediction is 26.87 ps.
     - The placement errors computed from each run's plan and measured h; ``tests/jitter.test`` (plan-same-sense, plan-fall-between).
   * - J3
     - The charged runs at 82 ps give a period 1.4 ps longer than at the 20 ps cap of the noiseless run, so read against that run the phase would drift by 1.4 ps a period, about 2 % of a step.
     - moderate
     - The charges are placed on, and the phase read against, a noiseless reference run at the charged runs' own cap. Before the first charge the two runs agree within 0.03 ps.
     - The same charges at a 20 ps cap: 26.853 against 26.871 ps.
   * - J4
     - The charges still land up to 0.04 theta from their aim. Within a run the drift that one cell leaves carries into the next, so the cells at 1/8 and 3/8 of theta land up to 0.036 theta off, against 0.011 in the old runs. In the four outer cells h changes steeply with the fraction, so 1/h there differs by up to 37 % between the old and the new runs (stage 5's falling edge at -3/8 theta). The outer cells carry little of the sum of h^2.
     - minor
     - Not fixed. The phase read just before each charge gives its real landing, and a later change can print it and place the next run's charges by it. A smaller charge would lose the step to the 0.2 ps scatter of a reading.
     - The cell-by-cell comparison in the model document; the reviewer's landing figures (F3).
   * - F1
     - The decision study passes the sign-off's cache, and ``decision::run`` neither reset nor printed the count of runs read back, so a second ``make study-decision`` would take all six charged runs from the cache with only scattered log lines saying so.
     - moderate
     - The study resets the count and prints ``reused_runs`` with its figures.
     - ``tests/decision.test`` (run-stand-in, which starts the count at 5 and expects 3 after three cases of one read-back each).
   * - F2
     - The reader kept end-of-line comments, so ``X1 a mid sub $ wiring`` read as a call of ``wiring`` with the comment's words as nodes, where ngspice calls ``sub``. ``jitter::before_ends`` and ``decision::cut`` matched the cell name with its case, while the reader folds it, so a netlist with ``.SUBCKT RO_STEAL5`` passed the node finder and failed only after the whole model had run.
     - moderate
     - The reader drops a semicolon and what follows, and a dollar sign between blanks and what follows. Both rewriters compare the cell name without case. The project's netlists hold no such comments today.
     - ``tests/netlist.test`` (inline-comments); ``tests/jitter.test`` (noisy-netlist-case).
   * - F3
     - Where a charge lands depends on the charges before it in its run, and the runs were split by ``--jobs``. At 1, 2 and 4 jobs the cell at 11/8 of theta landed 0.036, 0.041 and 0.027 theta off, so one netlist gave other per-edge figures on another job count.
     - moderate
     - The cells always split into two runs of four. The landing error itself is J4.
     - ``tests/jitter.test`` (decks-eight, decks-odd, decks-one, decks-none).
   * - F4
     - A reading takes one crossing, which scatters by about 0.2 ps at 82 ps against 0.02 to 0.06 ps at 20 ps, and the phase still settles by about 0.1 to 0.2 ps between one and two periods after a charge, which now falls into the next charge's step. Against the same charges at a 20 ps cap the cells moved 7 % at -3/8 theta and up to 1.8 % inside the span, while the prediction moved 0.07 %. For a ring whose shortest edge is under 50 ps the charged runs get no whole picosecond of step cap and the bench stops, and the first noiseless run keeps a fixed 20 ps cap.
     - minor
     - Not fixed. The prediction holds within 0.5 % of the old bench here. A faster ring (the SG13G2 and inverter rings) needs the noiseless run's cap to scale with its edges and a reading averaged over the crossings of the last part of each gap, and stands in ``signoff/pending`` with those styles.
     - The 20 ps comparison in the model document.
   * - F5
     - Doc claims without a run behind them: every run of the change was said to print ``reused_runs = 0``, though three came before the counter; the budget was said rebuilt before the timing was in; the agreement table had no row of the new bench; the decision-span figures were not marked as made with the first charged runs; the floor was said set by the buffer on the extracted block too, where the ring's own spread is 0.30 of 0.51 ps.
     - minor
     - Each reworded or added, with the run that backs it.
     - Q4 and Q5 below, the model document's agreement table and its decision-span and trnoise sections.
   * - Q4
     - The bench keeps every charged and noise run under the hash of its deck, so a second draw of an unchanged deck returns the first. D2 listed 17.08 ps twice for that reason, the README's jitter figure was read back, and a before-and-after timing could be a read-back.
     - serious
     - The bench prints ``reused_runs``, the runs it read back, beside its figures. Every draw and timing of this change ran without a cache or with ``build/jitter/cache`` deleted first. The runs of the new bench printed ``reused_runs = 0``. The runs at c309713, 5028f63 and d9d011b came before the counter, and their logs hold no line of a run read back. The decision study prints the same count.
     - ``tests/jitter.test`` (sensitivity-cache-round-trip, cache-hit-counted); ``tests/decision.test`` (run-stand-in); the runs of this change in the model document and the README.
   * - Q5
     - The plan's fallback for SG13G2 fired at 50 minutes of the two sign-offs, which with the other budgeted minutes ends CI at 61, and fell back to charged runs on the rising edges only, which D3 rejected.
     - serious
     - The README's budget is rebuilt from a timed ``.ci/run`` on two cores, alone on the machine, on a fresh clone at 66dd498: 27 min 1 s in all, 24 min 1 s of it the SKY130 sign-off, with the jitter bench 9 min 34 s of the spec check. If the SKY130 and SG13G2 sign-offs together pass 42 minutes, that is if SG13G2 takes more than 18, SG13G2's jitter bench takes fewer cells where h is flat and keeps every edge.
     - The README's CI budget; the issue that adds SG13G2 times ``.ci/run`` again.
   * - G1
     - The wider main inverters and ``w_starve`` of B7 raised the supply current at ff, 125 C, 1.98 V with low passives from 101.4 to 111.9 uA, over the 100 uA limit, and at tt from 45.9 to 53.7 uA.
     - serious
     - The bias devices of B8 brought it to 105.2 uA at 55.1 MHz there and 47.8 uA at tt. A lower bias current then brought it to 96.3 uA at 47.8 MHz (W1).
     - supply_current at ff_hot_low in ``signoff run``.
   * - G2
     - With the sizes of B7 alone, 2 of 20 mismatch samples at ss, -40 C, 1.62 V with high passives ran at 19.3 and 19.9 MHz, under the 20 MHz limit, with a sigma of 20.4 % of the mean, and one sample's duty cycle was 63.6 %.
     - serious
     - The bias devices of B8. The same crossing over 20 samples then ran 25.5 to 29.8 MHz with a duty cycle of 43.7 to 47.6 %, and 29.0 to 33.8 MHz with nominal passives.
     - The crossing's mismatch run (``--samples 20`` on the scratch configuration); enaros:crossings in ``signoff/pending``, since the crossing is not a CI corner.
   * - G3
     - The README's figures, the first cut's device table, the pending list and the CI timing were not yet updated for the new sizes.
     - moderate
     - Updated with the sign-off run of the final sizes, and ``.ci/run`` timed again on two cores.
     - The README's figures and CI budget.
   * - G4
     - A p+ ring with its own ``vss`` text, joined to nothing, passed beside a separate ``vss`` rail, and so did a ring whose ``vss`` text sat in a subcell, because flattening moved that text onto the top cell.
     - moderate
     - Only labels of the top cell name nets. Each supply label must name exactly one net, and a ring counts only on that net.
     - ``tests/guard_ring_test.py`` (ring with its own vss label, label in subcell).
   * - G5
     - A net carrying both supply labels, or a label ``vdd,vss``, let one ring pass as both, because the extractor joins a net's names with commas.
     - minor
     - A net with both labels and a label with a comma stop the check with an error.
     - ``tests/guard_ring_test.py`` (supply labels on one net, label with comma).
   * - G6
     - A ring whose sides meet only at a corner counted as closed.
     - minor
     - The rings are merged with minimum coherence, so pieces that meet at a corner stay apart and leave no hole.
     - ``tests/guard_ring_test.py`` (ring closed only at a corner).
   * - G7
     - Only the gate was held inside the ring, so a drain diffusion that ran out across the ring passed.
     - minor
     - The whole diffusion island of each device must lie in the hole.
     - ``tests/guard_ring_test.py`` (drain across the ring).
   * - G8
     - A device with ``m=2`` drawn as two fingers on one diffusion counts as one device and fails the count.
     - minor
     - None. The generator folds single devices into fingers that the schematic does not show, so finger counts cannot be compared either. Our blocks repeat instances and do not use ``m=``.
     - Listed miss in ``tests/guard_ring_test.py`` (two fingers for m2), which fails as expected.
   * - G9
     - The error for a gate under both implants gave its place rounded to whole microns.
     - minor
     - The place is printed as in the other messages.
     - ``tests/guard_ring_test.py`` (gate with both implants).
   * - G10
     - The sky130 layer table was written in the check and in the case generator, and the Python interpreter was chosen in three places. The KLayout module was installed without a version.
     - minor
     - The case generator imports the check's table, the Makefile chooses the interpreter for the check and its cases, and ``.ci/run`` installs ``klayout`` 0.30.12 where the module is missing.
     - Read in review.
   * - H1
     - The bias devices of B8 are 1 um long and the mirrors 0.5 um, so the mirror gains moved. The NMOS starving device and the limiter carry 0.67 times their W/L ratio and the PMOS starving device 1.36 times. The charge through stage 3's limiter per period fell from 0.267 to 0.130 of the charge through its starving PMOS at tt (0.311 to 0.124 and 0.211 to 0.120 at the cold and hot crossings), and the period jitter at tt fell from 28.3 to 19.0 ps, under the stretch goal of 20 ps. Two timed CI runs drew 19.7 and 21.1 ps, so the goal is now met or missed by the draw.
     - serious
     - Not fixed. Restoring the share cost frequency (33.5 to 38.3 MHz at tt) and matching (spreads of 5.9 to 7.0 %) in three tries (``doc/first_cut.md``), which more current would have to win back. The binding jitter row (5 ps) and model_agreement hold. The trade is left to the sizing search.
     - The jitter bench in ``signoff run``. With the resistor and bias devices of V3 the period jitter at tt rose to 26.3 ps against 26.7 ps predicted, because the falling edges slowed, so the stretch goal is met again while the steal share stays low (``doc/first_cut.md``).
   * - H2
     - The open margin of the steal window fell at the cold corners with B8: from 288.3 to 203.2 mV at ss, -40 C, 1.62 V with nominal passives, 151.5 to 219.3 mV over 10 mismatch samples there, and from 251.6 to 188.0 mV at sf_cold_low. The close margin rose, so the window covers more of each edge.
     - moderate
     - Not fixed. The window rows still hold with 0 recrossings. The likely cause is the shift between the two mirrors of H1.
     - The window rows in ``signoff run``; enaros:crossings in ``signoff/pending``.
   * - H3
     - The README's figures, its steal share and the first cut's weaknesses still described the first cut when the reviewer cloned the project.
     - moderate
     - Updated in the same change, after the clone was taken.
     - The README's figures section.
   * - H4
     - The first cut's text said that the shorter starving devices carry more than their W/L ratio, which holds only for the PMOS, and left the duty shift unexplained.
     - minor
     - Both gains are given, and the shift of the two starving currents at tt is named as the likely cause.
     - ``doc/first_cut.md``.
   * - H5
     - The frequency over the crossings outside CI widened with B8, from 29.8 to 46.4 MHz to 27.9 to 55.1 MHz (54.4 MHz at ff, 125 C, 1.62 V with low passives, 35.6 MHz at ss, -40 C, 1.98 V with high passives).
     - minor
     - Recorded under enaros:crossings. The frequency row holds at every crossing run.
     - enaros:crossings in ``signoff/pending``.
   * - L1
     - The return wire. With the stages placed 1 2 3 4 5 and the buffer after stage 5, ``ring5`` ran the length of the block back to stage 1 and carried 19.9 fF of wiring against 11.3 to 12.7 fF on the other ring nodes (24.1 against 11.0 to 11.8 fF in the first cut), so stage 5 drove a heavier node than the others.
     - moderate
     - The stages are placed 1 5 2 4 3, stages 1 and 5 mirrored, the buffer at stage 1's end and the bias devices between stages 4 and 3. The ring nodes carry 13.2 to 15.5 fF, within 10.3 % of their mean. At the same sizes the old placement ran 36.46 MHz at tt and the new one 35.86 MHz, with duty cycles of 47.06 and 48.86 %, so the return wire moved the duty cycle more than the frequency (``doc/first_cut.md``).
     - ``make wiring`` in ``make test`` (every ring node and every ``a`` node within 15 % of its group's mean, each sum against an ngspice AC run); ``tests/wiring.test``.
   * - L2
     - The generator folded every device on a bias line to the width of the widest switching device. In the first cut a buffer size of 1.26 um for ``w_buf2_p`` made the third buffer inverter the widest, the 2 um PMOS bias diode was folded into two 1 um fingers, and the narrower fingers carried more current per micron than the starving PMOS's 1.6 um fingers. Every stage's charging current fell by about 27 % and the ring from 55.6 to 37.4 MHz. Merging or splitting that diode alone in the extracted netlists moved either build to the other's frequency within 0.04 MHz.
     - serious
     - Devices on a bias line fold into fingers of at most 2.5 um, whatever the other devices' widths. The block's GDS did not change, since its widest switching device is 2.5 um wide. The mirror and the starving devices still differ in finger width (2.5 against 2.2 um), a fixed offset that now moves only with their own sizes.
     - Not covered by a test. Seen in runs at the first cut's commit with the fold held at 2.1 and 1.68 um (55.56 and 37.37 MHz).
   * - L3
     - At ff_hot_low the disabled supply current is 14.4 uA against 10.95 uA in the bias branches. The devices' off current at 125 C on fast devices adds 3.4 uA on the schematic and 0.02 uA more after extraction, so the disabled-state check, which allowed 1.1 times the bias current, failed though every node sat within 0.45 % of vdd of its rail.
     - moderate
     - The check adds the schematic's off current (its disabled supply current less the bias current) to the allowance, so a path that the layout adds still fails. A static path in the schematic that keeps every node at its rail would now pass, and only the level rows would see a node pulled off its rail.
     - ``enaros/check_disabled.tcl`` in ``make test``; ``tests/disabled.test`` (off-current-just-inside, off-current-just-past, off-current-below-bias, off-current-garbled).
   * - K1
     - With the sizes of V3 the steal window opens with less than 100 mV of margin under mismatch at sf_cold_low: 62.4 to 179.0 mV over 20 samples (mean 130.7, sigma 32.1), four samples under the window_open row. With the sizes of B8 the same seeds gave 104.7 to 185.1 mV. The margin now spreads with the opening path's timing, not with the 6 to 12 mV spread of the thresholds that the row's 100 mV was set against.
     - serious
     - Not fixed. Opening earlier (``ctl_ratio`` or ``w_ctl_p``) raises the current at ff_hot_low (K2), and shorter bias devices widen the spread. The row's reason in the configuration now says what it covers, and the case stands in ``signoff/pending`` for the sizing search, which is to judge the window under mismatch.
     - ``signoff sim ... window --corner sf_cold_low --samples 20`` on a scratch configuration; enaros:review:margins_under_mismatch in ``signoff/pending``. Not in CI.
   * - K2
     - The supply current at ff_hot_low is 96.3 uA without mismatch and 92.9 to 100.7 uA over 20 samples (sigma 1.81 uA), so one sample is over the limit, 1.9 sigma away.
     - moderate
     - Not fixed. The supply_current row runs without mismatch and is met. Aiming at 94.5 uA would cost frequency at the slow, cold crossing (K3).
     - enaros:review:margins_under_mismatch in ``signoff/pending``.
   * - K3
     - At ss, -40 C, 1.62 V with high passives the ring runs 22.9 MHz, and 21.1 to 25.0 MHz over 20 samples, 3.1 sigma above the 20 MHz limit (25.5 to 29.8 MHz with the sizes of B8). The new sizes took it there, not the placement: 43.91, 43.67 and 35.86 MHz at tt before the change, with the placement alone and with the sizes.
     - moderate
     - Not fixed. The bias current sets both K2 and K3, and the ring's frequency ratio between the two crossings is 2.1.
     - enaros:crossings in ``signoff/pending``.
   * - K4
     - The steal share fell again, to 0.090 at tt, 0.104 at ss, -40 C, 1.62 V and 0.068 at ff_hot_low (0.135 at tt with the sizes of B8). The stolen rising edges carry 17 % of the predicted variance at tt and the unstolen falling edges the rest, because the falling edge's net current fell from about 12.3 to 9.0 uA. The jitter rose (26.3 ps against 26.75 ps predicted in the sign-off run), but not from stealing.
     - moderate
     - Recorded. The first cut's text no longer says that the stolen edges set the jitter. The sizing search must see the share of each edge.
     - The jitter bench's per-edge figures in ``signoff run``.
   * - K5
     - The duty cycle misses the 47 to 53 % target at fs, -40 C, 1.62 V (46.8 % with nominal and 47.0 % with low passives). Under mismatch it runs 42.9 to 49.4 % at ss, -40 C, 1.62 V with high passives, where one sample would fail the 44 to 56 % of duty_mismatch, and 49.7 to 54.8 % at ff_hot_low. The narrowed row runs at tt only.
     - minor
     - The row's reason says so. The binding 40 to 60 % duty row holds in every run.
     - duty_mismatch and duty in ``signoff run``; enaros:crossings in ``signoff/pending``.
   * - K6
     - Balanced wiring does not make balanced stages. Stage 5 has the longest delay at tt (6.00 ns against a mean of 5.57 ns), because ``ring5`` also drives the buffer's copy of a main inverter, and it is 10.8 % over the mean at ff_cold_rhigh. A coupling capacitor between two ring nodes counts at face value on both, while it switches with them.
     - minor
     - Recorded. ``make wiring`` judges the drawn wiring, as the layout's own balance, and the docs do not call the stages balanced.
     - The reviewer's stage delays from the window bench's transient.
   * - K7
     - The bias devices between stages 4 and 3 act as a spacer, so the balance depends on their size. At 4.0 / 2.0 and 10 / 2.0 um ``ring2`` reaches +13.5 %, and a little larger fails ``make wiring``. The bias at the far end gives ``ring3`` -13.8 %.
     - minor
     - The layout script says so. A placement that does not lean on the bias size is left to the generator work of the sizing search.
     - ``make wiring`` in ``make test`` fails such a layout.
   * - K8
     - The ngspice AC figure of ``make wiring`` reads the same capacitor list, so it agrees by construction on any extraction. It checks the sum and the reading of values, not the extraction.
     - minor
     - Kept as the second figure of the sum, and the README and first cut say what it checks.
     - ``tests/wiring.test``.
   * - K9
     - ``make wiring`` read whatever extracted netlist was left, so after a layout change it judged a stale one without a word.
     - minor
     - It now fails when the extracted netlist is missing or older than the block's GDS.
     - Not covered by a test; seen by touching the GDS.
   * - K10
     - The no_guard_ring patch still pointed at the block's layout script after the generator moved, so the faults check stopped with an error and the sign-off failed.
     - serious
     - The patch now removes the NMOS ring from ``layout/generator.tcl``, in the commit after the sizes.
     - The faults check in ``signoff run``.
   * - K11
     - The README, the first cut, the pending list and R3 still described the old sizes, corners and file layout when the reviewer cloned the change. The placement comment said that every ring node spans about two stages, where ``ring2`` spans about 3.3 stage pitches.
     - moderate
     - Updated in the same change, after the clone was taken.
     - The README's figures section.
   * - Y1
     - The disabled-state check held a block without bias devices to its schematic's off current with no margin, and the extracted ro_inv5 leaks a few percent more (6.19 against 6.00 nA at ss_hot), so the check failed at six corners on a block that sign-off passed. Nothing ran the check on a study block, so it went unseen.
     - serious
     - The margin of 1.1 now covers the bias and the off current together, with 1 nA over both for a cold block that draws picoamperes. ``make study-inv5`` and ``make study-starved5`` run the check after the sign-off. ro_steal5's allowance at ff_hot_low grows from 15.4 to 15.8 uA, against 14.4 uA drawn.
     - ``tests/disabled.test`` (off-current-just-inside and just-past, unbiased-off-current-only, unbiased-floor); ``make studies`` (doc/styles.md).
   * - Y2
     - ``doc/styles.md`` was cited by the README, the sizes files and P1, P3 and P4 before it existed, and a commit message gave ro_starved5 as about 60 MHz where its sign-off measured 68.1 MHz.
     - moderate
     - Written, with every figure from the study sign-offs and the schematic and extracted frequency of each block.
     - ``doc/styles.md``.
   * - Y3
     - ro_inv5 set a ruled size (``w_buf2_p`` 1.68 um against the rule's 0.84) that a search over the style's free sizes could not reach, and the netlist did not show it. At the rule's width the schematic's duty over mismatch at tt reached 56.87 %, over duty_mismatch. The hand sizes also lay off their styles' grids.
     - moderate
     - The inverter style's rule is now 1.68 um, with its reason. A rendered netlist's second line names every size set apart from its style's rule. The grids now hold the hand sizes (``l_ring`` 1.3, ``w_starve`` 1.8).
     - ``tests/styles.test`` (departures-listed, departures-none).
   * - Y4
     - The size check took any positive number, so ``l_ring`` 0.05 um, a width of 0.4213 um or a ratio that snapped a derived width to zero rendered without a word. On SG13G2, where no layout judges the schematic, nothing would catch them.
     - moderate
     - ``enaros render`` checks every MOS device's W and L against the kit's least width and length and its grid after the rules are applied.
     - ``tests/styles.test`` (size-under-minimum, size-off-grid, size-snapped-to-nothing).
   * - Y5
     - ``make studies`` ran neither the guard-ring check nor a wiring figure on the study blocks, and the README's wiring figures were from the first guesses at the sizes.
     - moderate
     - The study targets run ``checks/guard_ring.py`` on each block. The README gives the wiring at the committed sizes, and says that the study blocks are not held to ``make wiring`` (ro_inv5's ring5 is 38.8 % over the mean).
     - ``make studies``.
   * - Y6
     - ro_inv5 has no passive device, so ff_cold_rhigh repeats ff_cold to every digit, and no corner moves the extracted wiring and gate load that set this ring's frequency.
     - moderate
     - Stated in ``doc/styles.md``. A crossing with scaled extracted capacitors is left to the crossings study.
     - Part: enaros:crossings in ``signoff/pending``.
   * - Y7
     - P4 cited a closing note for the before-and-after sign-off, and said the figures were the same, which a jitter draw cannot be.
     - moderate
     - P4 now names the two runs, what was compared and the draws that differed.
     - P4 above.
   * - Y8
     - The jitter bench took the style from the schematic alone, so a stealing netlist held to a starved or inverter schematic dropped every switch gate and bias probe without a word.
     - minor
     - The bench fails on a netlist with bias lines or switch gates that the schematic's stages lack.
     - ``tests/jitter.test`` (nodes-switch-unknown, nodes-bias-unknown).
   * - Y9
     - The configuration's reason for ``--after 1.5`` on ro_inv5 came from the 4 um first guess. At the present sizes the falling edges' h has not died out at 1.75 thetas either.
     - minor
     - The comment gives the present figures: the falling edges carry about 9 % of the variance, and 1.75 thetas moved the prediction from 7.014 to 7.016 ps.
     - The jitter bench's log in ``make studies``.
   * - Y10
     - The design targets that the study blocks miss were stated nowhere, and the three blocks run at different frequencies.
     - minor
     - ``doc/styles.md`` names ro_inv5's misses (10 ps, 47 to 53 % duty) and leaves the comparison at one frequency to the ranking study.
     - Part: enaros:ranking in ``signoff/pending``.
   * - Y11
     - The unit tests took 3 min 25 s on two cores against a 3-minute line in the budget, and the README still gave 2 min 18 s.
     - minor
     - The README's budget table gives the timed ``.ci/run`` of this change.
     - The timed ``.ci/run`` in the README.
   * - Y12
     - No test checked that the buffer's first inverter copies the stage's main inverter, or that stage 1 is the NAND fed by ``en``.
     - minor
     - Added for each style.
     - ``tests/styles.test`` (buffer-copy-*, enable-stage-*).
   * - Y13
     - The bias devices were found by the names ``xmbd`` and ``xmbm`` alone, so a style that named them otherwise would be judged as having no bias.
     - minor
     - A netlist with the bias lines but none of the named devices is refused.
     - ``tests/disabled.test`` (devices-renamed).
   * - Y14
     - ``render::kit`` sourced a kit file into the global ``kit``, which kit files only add keys to, so a second kit in one process would keep the first one's keys.
     - minor
     - The dict is unset before a kit file is read.
     - Not covered by a test, since only one kit exists.
   * - Y15
     - P2 and P5 left out parts of the plan's fixes (frequency over mismatch at the slow, cold crossing, the 7-minute margin and the 32-minute SKY130 line).
     - minor
     - Written out in full.
     - P2 and P5 above.
   * - P1
     - The search's ``.op`` screen took each node's capacitance from the schematic, while the layout took the first cut from 68 to 18 MHz. Its smallest points would then pass the screen, fail the 22 MHz guard at ss_hot once laid out, and spend the cap of 40 layouts. The 8 model runs could also go to candidates that a cheap mismatch run would reject.
     - serious
     - For the search (not built). The screen's node capacitance is to be fitted to the generator's extracted layouts, with the estimate printed beside every simulated frequency, and the mismatch and window rows run before the model. The three styles now lay out through one generator, so the fit has layouts of each style to start from (``doc/styles.md`` gives the schematic and extracted frequency of each hand-sized block).
     - Part: sizing search (enaros:sizing_search in ``signoff/pending``), with its estimate column and a test where a cheap row rejects the first of two candidates.
   * - P2
     - The search judged only the limits file's five corners, while the block's known misses lie at the fast, hot crossing at 1.98 V (supply current) and at ss, -40 C, 1.62 V under mismatch (frequency). A smallest cell could pass the search's draw of 20 duty samples and fail sign-off's.
     - serious
     - For the search (not built). Its step 3 runs the corners of the limits file and of ``signoff/project_sky130.toml`` plus the two crossings, its step 4 adds frequency over 20 mismatch samples at the slow, cold crossing, and a mismatch row holds on the mean plus and minus three standard deviations of its samples.
     - Part: sizing search and enaros:crossings in ``signoff/pending``.
   * - P3
     - On SG13G2 the search added a fixed wiring capacitance from the kit file, while sign-off judges the bare schematic, so a candidate placed near the top of the window could run near twice as fast in sign-off.
     - serious
     - For SG13G2 (not built). Search and sign-off judge the same bare schematic, and the slowest corner is held above the window by the schematic-to-extracted ratio that the SKY130 search measured for the same style. ``doc/styles.md`` records that ratio for each hand-sized style at tt as a first figure.
     - Part: enaros:sg13g2 in ``signoff/pending``.
   * - P4
     - A configuration that includes only the locked limits holds a block to five corners and the specification's rows, while ro_steal5 is also held to three more corners, duty over mismatch and the disabled and stopped levels, the rows its first cut failed. A reference or another style judged on fewer rows could not be compared with it.
     - serious
     - Fixed. The project's corners and rows live in ``signoff/project_sky130.toml`` and the window bench with its three rows in ``signoff/window_sky130.toml``. ro_steal5 includes both, the study blocks ro_inv5 and ro_starved5 include the project file, the reference includes all three (``signoff/ro_steal5_reference_sky130.toml``), and the search is to read them too.
     - ``signoff run signoff/ro_steal5_sky130.toml`` at 348f618, and at a1ca3e5 with the move in the working tree (committed as a33aa51), each in a fresh clone with no jitter cache: both SIGNOFF PASS, with the same 9 checks and 26 items and the same 420 printed bench figures apart from the trnoise draws (period_jitter_ps 28.09 and 26.27 ps, predicted_jitter_ps 26.8714 ps in both). ``make studies`` signs off both study blocks on the same rows (``doc/styles.md``). ``make study-reference`` at ccd2dff (2026-12-25, signoff 1.6c, SIGNOFF PASS for both cells, ``doc/reference.md``) held the reference to the same 15 rows at the same 8 corners as ro_steal5 (``doc/reference.md``).
   * - P5
     - One candidate through the search's step 4 costs about 20 core-minutes, so a capped search that reaches it in CI would take CI to about 68 minutes. A slower winner also lengthens the jitter bench.
     - serious
     - For the search (not built). CI runs steps 1 to 3 on a few real candidates and steps 4 and 5 on committed figures in ``tests/cases/``, the margin is 7 minutes and the SKY130 line 32, and every change of the block's sizes times ``.ci/run`` again on two cores before it lands. The study blocks run from ``make studies``, outside CI.
     - Part: sizing search; the timed ``.ci/run`` in the README.
   * - Q3
     - The reference's absolute widths and lengths were free, and it was to be sized after the search had printed the tool's area. At a fixed W/L the area grows as L squared, so control devices at 0.5 um instead of 0.15 um take about 11 times the area, and the claim could not fail.
     - serious
     - Fixed. ``blocks/ro_steal5/reference_sizes.tcl`` holds the rule (thesis W/L kept at the template's length, devices the thesis lacks at ro_steal5's hand sizes of 60c2aad, one factor s on a grid of quarters, the bias free) and writes the sizes file, committed in 6a2bc2f before any search result. The template's lengths still put M4A at 0.5 um, about 11 times its scaled area, and M1 to M3 at 0.15 um, a 25th of theirs. ``doc/reference.md`` names both and the variant of C1.
     - ``doc/reference.md`` (the mapping, and the table of factors tried: s = 0.25 at six biases, 0.5 at two, 0.75 and 1.0); ``make study-reference`` at ccd2dff (2026-12-25, signoff 1.6c, SIGNOFF PASS for both cells, ``doc/reference.md``); ``tests/reference.test`` (the rule's cases and committed-fresh).
   * - T1
     - The jitter bench refused the reference at its default noise step of a 20th of the shortest edge (225 ps). Its floor run spread by 2.61 ps against 23.2 ps with noise, over the bench's tenth, so the jitter and model_agreement rows had no value and the whole sign-off at 6a2bc2f failed on them alone.
     - serious
     - ``enaros jitter --parts N`` sets the step to an Nth of the shortest edge, 20 unless given. The reference's configuration passes 40 (112 ps), where its floor was 0.39 ps against a 19.93 ps draw. ro_steal5's configuration passes none, so its decks and sign-off are unchanged.
     - ``tests/jitter.test`` (options-parts); ``make study-reference`` at ccd2dff (2026-12-25, signoff 1.6c, SIGNOFF PASS for both cells, ``doc/reference.md``).
   * - T2
     - ``.gitignore`` hides ``*.log``, so the comparison's fixtures lost their jitter logs on commit. The unit tests passed in the work tree and failed 11 cases in the ``.ci/run`` of a fresh clone at 309e2a6.
     - moderate
     - An exception in ``.gitignore`` for ``tests/cases/reference/*/spec/jitter/tt/command.log``.
     - The ``.ci/run`` in the README.
   * - T3
     - The study's claim fails today. At s = 0.25 the reference is 972.75 um2 and meets every row, while the hand-sized ro_steal5 is 1093.6 um2.
     - serious
     - None here. It is a finding about the hand sizes, which the search replaces, and the search must find a cell under the reference's area that meets every row. ``enaros:reference`` stays in ``signoff/pending`` with both areas.
     - ``make study-reference`` at ccd2dff (2026-12-25, signoff 1.6c, SIGNOFF PASS for both cells, ``doc/reference.md``); the search (``enaros:sizing_search``).
   * - T4
     - The reference meets two rows by little. Its duty over the sign-off's 20 mismatch samples reached 55.75 % against the 56 % limit, and its current at ff_hot_low 99.0 uA against 100 uA.
     - minor
     - None. The rule leaves s and the bias free, s = 0.5 breaks the area row, and the PMOS mirror was set to centre the duty. A second draw (``--seed 2412``) gave 47.8 to 52.9 %.
     - ``doc/reference.md``; ``make study-reference`` at ccd2dff (2026-12-25, signoff 1.6c, SIGNOFF PASS for both cells, ``doc/reference.md``).
   * - C1
     - M4A keeps its W/L on xmcs at the 0.5 um starving length, so the opening inverter's starving device is 6.3 times as wide as the main path's starving PMOS on the same vbp line, where ro_steal5 has 1.5. The document claimed that the reference kept the thesis's equal current, which it does not. A variant with ``ctl_ratio`` 1.5 laid out at 856.6 um2 against 959.6 um2 (the layout script's boxes) and met the osc and window rows at every corner on the schematic.
     - serious
     - The reasoning is corrected and the variant's area is given. The mapping is kept, because the rule keeps a thesis device's W/L and M4A is in the thesis, and nothing was changed after seeing either area.
     - ``doc/reference.md``; ``tests/reference.test`` (rule-control-starve).
   * - C2
     - The two cells' jitter benches ran at different steps (the reference at a 40th, ro_steal5 at a 20th of the shortest edge), and the table did not say so.
     - moderate
     - ``enaros compare`` prints each run's noise step, floor and runs read back. ro_steal5's extracted netlist from its sign-off of 2026-12-25 13:09 UTC at 60c2aad was also drawn at ``--parts 40`` (``bin/enaros jitter ... --parts 40``, empty cache): 27.58 ps against 26.87 ps predicted, floor 0.35 ps at a 102 ps step, against 27.4 to 30.3 ps in its five sign-off draws at a 20th on the same day.
     - ``tests/reference.test`` (compare-whole); ``doc/reference.md``.
   * - C3
     - Swapping the two runs in the corner table, in the figure rows, in the jitter rows or in the mismatch ranges passed every test, because the fixtures shared most figures.
     - moderate
     - The fixtures now differ in every figure, and one test compares the whole output with an expected file checked line by line. Areas 0.0004 and 0.0006 um2 apart are tested in both orders.
     - ``tests/reference.test`` (compare-whole, compare-tolerance).
   * - C4
     - ``doc/reference.md`` said every factor was run through the osc bench on the extracted layout, left out the trial at s = 0.5 with the hand bias, the failed whole sign-off and the run at ``--parts 40``, and mixed layout boxes with signoff's areas.
     - moderate
     - The table of factors names what was run for each trial, with signoff's area throughout.
     - ``doc/reference.md``.
   * - C5
     - The pass at s = 0.25 rests on one draw of 20 mismatch samples, 0.25 points inside the limit, after the PMOS mirror was tuned on that draw.
     - moderate
     - The margin is stated, and the osc bench was run with the review's seed 2412 (47.8 to 52.9 %).
     - ``doc/reference.md``; T4.
   * - C6
     - M12 and M13 were transcribed at 0.48 um length; the thesis gives 0.12 um.
     - minor
     - Corrected. The sizes file is unchanged, because M10 and M5 are the widest of their widths.
     - ``tests/reference.test`` (rule-gate-inverter, committed-fresh).
   * - C7
     - The widest-of rule makes xmpd, which the thesis lacks, take M5's width, and xmgp take M10's, about three times M12's.
     - minor
     - Both are named in ``doc/reference.md``.
     - ``doc/reference.md``.
   * - C8
     - ``render`` refused an unknown size that was also narrow as too narrow, and a width that a ratio makes too small names the device and not the ratio (``steal_ratio`` 0.2 at ``w_starve`` 1.1 gives "xmlim ... w=0.22 um").
     - minor
     - The unknown size is now refused first. The second part is left: the message names the file and the device, and the style file gives each device's ratio.
     - ``tests/reference.test`` (render-unknown-narrow).
   * - C9
     - ``enaros compare`` named the smaller cell whatever either verdict was.
     - minor
     - A last line says whether both runs are SIGNOFF PASS and names any that is not. The date is the time the report was written, read from the file.
     - ``tests/reference.test`` (compare-signed-off).
   * - U1
     - The LEF gave no pin DIRECTION and no USE POWER or GROUND, because the generator made ports without class or use.
     - moderate
     - ``draw_label`` sets each port's class and use from the generator's port table.
     - ``make check-lef-pins`` in ``make test``; ``tests/lef.test``.
   * - U2
     - The README and model gave the jitter figures as the block's, though model and bench leave out the bias network's noise.
     - moderate
     - Both say so where they give the figures.
     - None: no bench carries that noise.

The rows V1 to V5 come from one reviewer who had no part in the stage changes of B1 and S1, the rows W1 to W7 from one reviewer who had no part in the window repair, the rows M1 to M5 from one reviewer who had no part in the jitter model, the rows M6 to M10 from a second reviewer who had no part in the change that M1 made to the plan, and the rows G1 to G10 from one reviewer who had no part in the guard-ring check and the sizes of B7. That reviewer ran the sizes of B7 before the bias devices were lengthened. The rows H1 to H5 come from a second reviewer who had no part in B8, and who compared B8 with B7 on the extracted block at the CI corners and at six crossings. The second reviewer ran 21 corners and crossings, 44 mismatch runs, the disabled and stopped states and startup on the third try's extracted netlist, and found the window opening once and closing once on every edge, with one threshold crossing each way. The reviewer simulated the first sizes (``w_starve`` 1.68 um, bias devices 2 and 4 um, control starving device at 1.0 times ``w_starve``). The sizes were raised afterwards, when the extracted layout ran at 18 MHz, so the figures of V1, V2, V4 and V5 are of the schematic at those first sizes, and V3's of mismatch samples at those sizes. The rows K1 to K11 come from one reviewer who had no part in the layout and matching repair. That reviewer ran the extracted block at the eight corners and eight crossings, 60 mismatch runs of the osc bench at three corners, the window bench at nine corners and under mismatch at three, and the jitter bench before and after the change, and did not run the whole sign-off or the faults. The reviewer worked on the sizes commit, before the fold of L2, the off current of L3 and the rebased no_guard_ring patch. The layout and every figure but the jitter model's are the same on the final commit. The rows E1 to E5 come from one reviewer who had no part in the decision-span study and the start-up repair. That reviewer read the change and its run logs, ran the study's netlists without and with the cut switches, the whole no-stealing case with the cut, the stage 3 fixture at two output voltages, a startup deck with a short second run and the startup bench on the schematic at three corners, and did not run the sign-off. The rows J1 to J4 come from building the netlist reader and the cheaper jitter bench, Q4 and Q5 from the review of the plan before it, and F1 to F5 from one reviewer who had no part in that change. The reviewer read the change, its run logs and the floor experiments, ran the wiring command at c309713 and at the change, small ngspice decks on number forms and inline comments, and the analysis scripts on the stored runs, and did not run a bench, the sign-off or ``make test``. The rows P1 to P5 restate the review of the search plan, and Y1 to Y15 come from one reviewer who had no part in the styles change. That reviewer read the change at 643248d, ran both study sign-offs, the guard-ring, wiring and disabled-state checks on both study blocks, the unit tests and the schematic jitter bench of ro_steal5 before and after the change, and the osc bench on the inverter schematic at two buffer widths. The reviewer did not run ``.ci/run``, a whole sign-off of ro_steal5 or the window and decision studies. The row Q3 restates the plan review's, T1 to T4 come from building the hand-sized reference, and C1 to C9 from one reviewer who had no part in it. That reviewer read the change at ccd2dff, Table 3.3 and Section 3.3 of the thesis and the run records, ran the unit tests (433 passed), the comparison's tests against four deliberate swaps in a copy of ``enaros/compare.tcl`` (none caught then, C3), ``enaros compare`` on two pairs of real runs, the reference's layout at the committed sizes and with ``ctl_ratio`` 1.5, and the osc and window benches on both schematics at every corner without mismatch. The reviewer did not run a whole sign-off, an extracted-layout simulation, the jitter bench or ``make study-reference``.
