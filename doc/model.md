# The jitter model

Enaros predicts the period jitter of a ring from each stage's thermal noise, the current with which the stage drives its output through the next stage's threshold, and the time over which the output collects noise on its way there. The jitter bench then checks the prediction against a transient of the same netlist with trnoise sources on the ring nodes. The model and the bench carry the noise of each stage's own devices only, since each stage's fixture holds the bias lines `vbp` and `vbn` with noiseless sources. The shared bias network's noise (its resistor and mirror devices), which moves every stage's current together, is left out, as is flicker noise, so a block's period jitter is larger than the model and the bench give.

## One edge

Take one stage and one edge. The output node collects a noise current on top of the stage's net current I_net. Near the threshold the node is a capacitor fed by a current, so a noise charge q that stays on the node moves the crossing by q / I_net. White noise of one-sided density S_i integrated over a time theta gives a charge variance of S_i theta / 2, so the crossing time has a variance of theta sigma_c2, with

    sigma_c2 = S_i / (2 I_net^2)    (seconds)

The last-passage form of the reference thesis (A Ring Oscillator Based Truly Random Number Generator, Section 2.4.2, equation 2.29) adds the repeated crossings of a slow edge:

    sigma_edge^2 = 2 sigma_c2^2 + theta sigma_c2

The thesis writes its density two-sided in equation 2.27, so our one-sided S_i is halved. For our stages sigma_c2 is about 1e-13 s against a theta of about 1 ns, so the first term adds well under 1 %.

## Effective theta

The thesis takes theta as the time from the input's threshold crossing to the output's, and assumes that every bit of charge collected in that time reaches the crossing whole. On the schematic of ro_steal5 that plain model agreed with trnoise within about 1 %. On the extracted block it does not. A small charge put on a rising output moves the ring's phase only by 1/(6.5 to 7.5 uA) per coulomb through most of the edge, against the 1/(3.9 to 4.1 uA) that the fixture's I_net gives. The plain model predicted 44.4 ps there against 28.3 ps from trnoise, 57 % too high (design review, M1). The extracted coupling capacitors and the diffusion capacitance are not the cause, because with either removed the model still missed by 57 and 74 %. Nor is the steal window, as the decision-span study below shows.

So the bench measures the sensitivity instead of assuming it. Two noiseless runs of the ring, one a job, put a small charge on every stage output in each of eight cells of a quarter theta, from half a theta before the input's crossing to half a theta after the output's. The node still carries noise into the phase just outside the span between the two crossings, which is why the cells reach past it. Each run carries four neighbouring cells, forty charges in all, one every 1.25 to 1.36 periods. The split into two runs is fixed, whatever the number of jobs, because where a charge lands depends on the charges before it in its run. Each charge is a triangle at most theta/16 wide, sized for a step of 3 % of theta.

The ring's phase is read at every crossing of a ring node through the next stage's threshold, against the same crossing of a noiseless run at the same step cap, whole periods on. A charge's phase step is the phase at the last crossing before the next charge less the phase at the last crossing before its own, so the ring has settled for at least a period at each reading. h is that step over the charge. A positive charge brings a rising edge forward and holds a falling edge back, and each charge takes the sign that keeps the drift of its own direction nearest zero. The two directions are balanced apart because a rising edge inside its span moves the ring by about 0.6 of the aimed step and a falling edge by about 1.1, so a balance of both together lets the ring wander from where the later charges are aimed. The effective theta is

    theta_eff = theta I_net^2 (sum of h^2 over the eight cells) / 4

which equals theta where h is 1/I_net inside the span and zero outside, and replaces theta in the formula above. Charge more than half a theta outside the span is not counted.

The charged runs and their noiseless reference use a step cap of a fiftieth of the shortest 10 to 90 % ring edge, 82 ps on the extracted block at tt. There the ring's period comes out 1.4 ps longer than at a 20 ps cap, which is why the phase is read against a run at the same cap. Run at a 20 ps cap, the same charges gave 26.853 ps of predicted jitter against 26.871 ps at 82 ps. A settled reading scatters by about 0.2 ps at 82 ps, against steps of 7 to 70 ps.

The bench first put one cell's charges in each of eight runs, two periods apart, and read each edge's own crossing a period before and a period after its charge. On the same extracted netlist at tt it predicted 26.748 ps, against 26.871 ps now (0.5 % apart). Its charges alternated between rising and falling edges under one balance, so the ring had drifted from the aim by up to 0.04 theta by the last charge of a run, about what the present runs reach over forty charges. The two schemes agree in 1/h within 1.7 % in the cells from 1/8 to 5/8 of theta and within 4.8 % at 7/8. In the four outer cells, where h changes steeply with the fraction, they differ by up to 37 % (stage 5's falling edge at -3/8 of theta), and those cells carry little of the sum.

## The decision span

The tables of this section were made with the bench's first charged runs, eight runs of one cell each at a 20 ps step cap (at 7666a1d, on 2026-12-25). The study was run again with the present charged runs (`make study-decision` at b0a653a, with an empty cache, 6 min 41 s on two cores, `reused_runs = 0`). The mean ratio of 1/h inside the span over I_net came out 1.537, 1.536 and 1.563 on the rising edges as built, held open and with no stealing (1.539, 1.540 and 1.558 before), and 0.930, 0.932 and 0.914 on the falling edges (0.932, 0.931 and 0.925). The predictions were 26.871, 26.904 and 25.734 ps (26.75, 26.84 and 25.60 ps), with 13.4, 13.3 and 5.9 % of the variance on the rising edges. The verdict below stands.

Our working explanation for the gap on the rising edges was that the next stage keeps integrating its input after the crossing, so charge that arrives after the steal window has closed, when the node charges at the unstolen current, still moves the phase. If that held, 1/h would fall toward the fixture's I_net once the window stays open to the end of the edge. `make study-decision` tests it on the extracted block at tt. It runs the bench's fixtures and charged runs on three copies of the extracted netlist:

- **as built**, the netlist unchanged;
- **held open**, where an ideal source drives each switch gate `vc` with the stage's opening node `a` until the stage's output passes 90 % of vdd, so the closing detector no longer ends the window;
- **no stealing**, where each stage's switch has its gate on vss. `vc`, `a` and the gate logic run as built, and the fixtures hold `vc` at 0 V.

Each case has its own noiseless run. As built and held open, the fixtures hold the switch gate where that run has it at the crossing (1.73 to 1.79 V). The rising edges, with I_net and 1/h in uA and the cells' middles as fractions of theta:

| Stage | Case | I_net | -3/8 | -1/8 | 1/8 | 3/8 | 5/8 | 7/8 | 9/8 | 11/8 | 1/h inside over I_net | theta_eff / theta |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | as built | 10.24 | 58.8 | 24.3 | 17.0 | 15.3 | 14.5 | 17.0 | 29.5 | 104.5 | 1.55 | 0.50 |
| 1 | held open | 10.38 | 65.9 | 25.8 | 17.5 | 15.7 | 14.7 | 17.2 | 32.2 | 129.4 | 1.57 | 0.49 |
| 1 | no stealing | 11.99 | 51.5 | 26.2 | 19.9 | 18.1 | 17.2 | 20.3 | 29.0 | 115.5 | 1.57 | 0.52 |
| 2 | as built | 9.96 | 60.9 | 23.8 | 16.7 | 15.3 | 14.5 | 17.2 | 27.8 | 101.1 | 1.60 | 0.48 |
| 2 | held open | 10.11 | 72.8 | 25.4 | 17.0 | 15.5 | 14.7 | 17.2 | 30.5 | 130.0 | 1.59 | 0.47 |
| 2 | no stealing | 11.87 | 52.6 | 26.2 | 19.9 | 18.3 | 17.7 | 20.8 | 28.5 | 103.3 | 1.61 | 0.50 |
| 3 | as built | 9.82 | 34.5 | 19.3 | 15.7 | 14.4 | 13.8 | 16.7 | 35.1 | 111.0 | 1.54 | 0.53 |
| 3 | held open | 9.98 | 39.1 | 20.2 | 16.0 | 14.5 | 13.8 | 16.7 | 40.1 | 146.3 | 1.53 | 0.53 |
| 3 | no stealing | 11.46 | 32.3 | 21.8 | 19.1 | 17.5 | 16.8 | 20.7 | 36.3 | 128.6 | 1.62 | 0.52 |
| 4 | as built | 10.41 | 48.4 | 22.2 | 16.6 | 15.1 | 14.4 | 17.8 | 44.0 | 147.1 | 1.53 | 0.51 |
| 4 | held open | 10.54 | 56.7 | 23.6 | 17.3 | 15.5 | 14.6 | 18.2 | 51.5 | 196.5 | 1.56 | 0.49 |
| 4 | no stealing | 12.37 | 45.1 | 25.1 | 19.9 | 18.0 | 17.2 | 21.7 | 41.8 | 153.7 | 1.55 | 0.53 |
| 5 | as built | 10.21 | 62.0 | 23.8 | 15.7 | 14.3 | 13.7 | 16.1 | 27.4 | 89.3 | 1.47 | 0.56 |
| 5 | held open | 10.31 | 70.2 | 25.0 | 15.9 | 14.3 | 13.7 | 16.1 | 29.0 | 93.0 | 1.46 | 0.56 |
| 5 | no stealing | 12.45 | 52.2 | 25.3 | 18.6 | 17.0 | 16.4 | 19.5 | 29.5 | 98.8 | 1.44 | 0.62 |

The falling edges, which the window does not touch:

| Stage | Case | I_net | -3/8 | -1/8 | 1/8 | 3/8 | 5/8 | 7/8 | 9/8 | 11/8 | 1/h inside over I_net | theta_eff / theta |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | as built | 8.75 | 99.0 | 17.0 | 8.1 | 8.0 | 8.1 | 9.6 | 13.6 | 26.0 | 0.97 | 1.29 |
| 1 | held open | 8.72 | 91.2 | 16.2 | 8.1 | 8.0 | 8.1 | 9.4 | 13.1 | 23.3 | 0.96 | 1.31 |
| 1 | no stealing | 8.84 | 138.2 | 22.0 | 8.2 | 8.1 | 8.2 | 9.5 | 14.2 | 38.1 | 0.96 | 1.25 |
| 2 | as built | 8.94 | 126.7 | 18.6 | 8.2 | 8.1 | 8.1 | 9.1 | 13.1 | 23.2 | 0.94 | 1.36 |
| 2 | held open | 8.88 | 120.3 | 17.9 | 8.1 | 8.0 | 8.1 | 9.1 | 13.3 | 20.0 | 0.94 | 1.37 |
| 2 | no stealing | 9.07 | 198.2 | 23.6 | 8.2 | 8.1 | 8.2 | 9.1 | 13.0 | 37.7 | 0.93 | 1.34 |
| 3 | as built | 9.14 | 134.4 | 18.7 | 8.2 | 8.1 | 8.1 | 9.0 | 12.7 | 22.6 | 0.91 | 1.43 |
| 3 | held open | 9.05 | 120.0 | 17.6 | 8.2 | 8.0 | 8.1 | 8.9 | 12.6 | 20.7 | 0.92 | 1.44 |
| 3 | no stealing | 9.36 | 219.8 | 26.3 | 8.4 | 8.3 | 8.3 | 9.0 | 12.8 | 31.5 | 0.91 | 1.41 |
| 4 | as built | 9.03 | 99.1 | 17.4 | 8.5 | 8.2 | 8.3 | 9.8 | 14.7 | 37.7 | 0.96 | 1.27 |
| 4 | held open | 8.98 | 89.0 | 16.6 | 8.4 | 8.2 | 8.2 | 9.6 | 14.2 | 33.0 | 0.96 | 1.29 |
| 4 | no stealing | 9.17 | 135.6 | 21.3 | 8.5 | 8.3 | 8.4 | 9.7 | 15.7 | 68.4 | 0.95 | 1.25 |
| 5 | as built | 9.38 | 136.9 | 17.5 | 8.0 | 7.9 | 8.0 | 9.2 | 12.4 | 22.3 | 0.88 | 1.57 |
| 5 | held open | 9.36 | 125.3 | 17.0 | 7.9 | 7.8 | 7.9 | 9.1 | 12.2 | 20.4 | 0.88 | 1.60 |
| 5 | no stealing | 9.44 | 198.1 | 22.3 | 8.0 | 7.9 | 8.1 | 9.1 | 12.6 | 34.1 | 0.88 | 1.51 |

"1/h inside over I_net" is the mean of 1/h over the four cells between the input's crossing and the output's, divided by I_net. Over the five rising edges it is 1.539 as built, 1.540 held open and 1.558 with no stealing. The figures are from `make study-decision` (`bin/enaros decision`) at commit 7666a1d on 2026-12-25, which took 33 min on two cores. A first run at dfb57fe held `vc` at 0 V with an ideal source in the no-stealing case, and the transmission gate then tied `a` to that source on every rising edge (design review, E1). Its other two cases gave the same figures to every printed digit.

The explanation does not hold. At present sizes the window as built already stays open past the last cell. In the study's noiseless run, on stage 3, `vc` rises through 0.9 V at 0.55 theta, with the output at 0.57 V, and falls through it at 1.85 theta, with the output at 1.53 V, while the last cell ends at 1.5 theta (the output near 1.24 V at 11/8). Holding it open moves its closing to 1.97 theta (1.62 V) and its opening to 0.37 theta, since `vc` then follows `a` without the transmission gate's delay. That moves I_net by 1.1 to 1.7 % and 1/h in the middle cells by at most 4.1 %, so no charge in the cells arrives after the window has closed, and the closing does not set the gap. With no stealing I_net rises by 17 to 22 % and 1/h in the middle cells by 17 to 24 %, so the rising edges still show 1/h near 1.5 times I_net. The gap belongs to the rising edge of this stage on the extracted block, with or without a steal window. On the schematic at present sizes it is smaller, 1.15 to 1.28 on the rising edges and 0.99 to 1.06 on the falling ones (the jitter bench on the schematic at tt, 2026-12-25).

Two probes narrow it down. The output conductance is too small to matter. A copy of the study's rising fixture of stage 3 gives 9.829 and 9.804 uA with its output forced 20 mV below and above the threshold, so g = 0.62 uA/V, and with the node's 28.9 fF (I_net over the slope at the crossing) a disturbance decays with a time constant of 47 ns, against a theta of 2.1 ns. The slope of the rising node is lowest at the crossing. In the study's noiseless run as built ring3 rises at 4.01e8 V/s at 0.5 V, 3.71e8 V/s at 0.7 V, 3.40e8 V/s at the next stage's threshold (0.923 V) and 4.45e8 V/s at 1.1 V. With no stealing it rises at 4.36e8, 4.71e8, 4.25e8 (at 0.905 V) and 5.24e8 V/s. The next stage does not decide at one voltage. Its pull-down starts to conduct once its input passes the NMOS threshold, near 0.5 V, and its pull-up keeps conducting until the input is within a PMOS threshold of vdd, near 1.3 V. The fixture's I_net is read at the one voltage where the node is slowest, and over the span in which the next stage responds, the node carries more current than that. That fits 1/h above I_net, but it is not yet shown. A next step is to put the charge on the rising node and read the next stage's output crossing directly, for a range of input slopes.

**What it means for the stealing style.** With each edge's own density the model predicts 26.75 ps as built, 26.84 ps held open and 25.60 ps with no stealing. The window raises the rising edges' share of the period variance from 6.0 % to 13.5 %, so their variance grows 2.46 times. That is the product of the switch and limiter's noise (S_i of the rising fixtures 3.3e-24 against 2.1 to 2.3e-24 A2/Hz, 1.43 to 1.58 times), a theta 19 to 20 % longer and a sum of h^2 1.33 to 1.41 times larger. The falling edges, which carry the rest, change their variance by 0.4 % (619 against 616 ps2). So at the present sizes the steal window adds 4.5 % of period jitter (3.9 % of variance over the period, 25.7 against 24.7 ps2/ns) for 12 of the 16 devices of each stage. The closing detector's threshold (set by `w_detect_p` against `w_detect_n` and `l_detect_n`) does not enter h at present sizes, because the window closes after every cell. A detector that closed within the next stage's span would move the edge toward the case without stealing, whose h the bench measures all the same, so the search does not need to see the threshold for the jitter as long as it measures h. It still sets the window rows' close margin. The search must measure h on every edge and not assume 1/I_net: theta_eff / theta runs from 0.47 to 0.62 on the rising edges and from 1.25 to 1.60 on the falling ones.

**The falling edges and the bench's cost.** Between the crossings the falling edges follow the plain model within 3 to 13 % (1/h 0.875 to 0.966 times I_net in the three cases). The cells outside the span add to that, so theta_eff is 1.27 to 1.57 times theta as built. With the plain theta on the falling edges the model would predict 23.46 ps in place of 26.75 ps (12 % lower) on the sign-off run's edges. The study does not confirm that the falling edges follow the plain model, so the bench keeps all eight cells on every edge and its cost is unchanged (design review, D3).

## One period

A period holds one rising and one falling edge of every stage. The ten edges are independent, so their variances add:

    sigma_period^2 = sum over stages (sigma_rise^2 + sigma_fall^2)

The edges differ. Stage 1 is a NAND, ring5 carries the buffer and the longest wire, and a stealing stage rises far more slowly than it falls. Every edge is therefore measured on its own.

## Where the numbers come from

`bin/enaros jitter` takes the netlist under test (schematic or extracted) and works in five steps.

1. A noiseless transient of the ring, enabled at 1 ns with 20 fF on `out` as in the other benches, with a 20 ps step cap, run until ring1 has risen 5 times. It gives each stage's crossing times, theta, the voltages on the stage's terminals at its output's crossing, the period and the 10 to 90 % edge times of every ring node. The bias lines `vbp` and `vbn` swing by about 11 mV over a period, so the thresholds take their time mean over the settled periods (the third rise of ring1 to the last).
2. Each stage's threshold, from a DC sweep of the schematic stage with its stealing switch held off (`vc` at 0 V), as in the window bench. The output of stage k is judged against the threshold of stage k+1, and stage 5 against the NAND of stage 1.
3. A fixture for every stage and edge. The schematic stage is held at the terminal voltages of step 1, its switch gate at the voltage it had, and its output forced to the threshold by a voltage source. The `.op` current through that source is I_net. A 1 Ohm current-controlled voltage source across the same current turns the output noise current into a voltage, so `.noise` reports S_i directly. On an extracted netlist the stage's nets also carry their extracted wiring capacitance to ground. That capacitance sits across the forcing source or on inner nodes, and changes neither I_net nor S_i at the low frequencies where S_i is read.
4. The noiseless reference at the charged runs' step cap, and the two charged runs of the effective theta.
5. The model, with one density per stage, since the transient can give each ring node only one source. It is the mean of the stage's two edge densities, each weighted by theta_eff / (2 I_net^2), the variance that a unit density gives the edge. The ring's sum is then what each edge's own density would give. The rising edges carry most of the variance, so the weighted mean lies near their density.

The kit's devices have strong flicker noise, and in the fixtures it stays above 5 % of the total up to several hundred MHz, so no decade of the total density is flat within 5 %. ngspice lists every device's flicker generator (`1overf`) when `.noise` is given a summary count, so the fixture subtracts their sum from the total and reads S_i as the mean over the lowest decade in which the rest stays within 5 %. That white part is flat from 1 kHz up in every fixture so far.

## Worked example

Stage 3's rising edge on the extracted block at tt (`signoff sim signoff/ro_steal5_sky130.toml jitter --corner tt`, 2026-12-24), as the bench printed it:

| Quantity | Value |
|---|---|
| I_net | 4.145 uA |
| S_i, stage 3's weighted density (the rising edge alone gives 3.427e-24, the falling 6.141e-24) | 3.699e-24 A2/Hz |
| theta | 2.011 ns |
| 1/h in the eight cells, from -3/8 to 11/8 of theta | 73.516, 12.626, 7.244, 6.925, 6.905, 7.371, 9.017 and 14.915 uA |

By hand:

    sum of h^2   = 1/73.516^2 + 1/12.626^2 + ... + 1/14.915^2 = 0.10254 / uA^2
    theta_eff    = 2.011 ns x 4.145^2 x 0.10254 / 4 = 0.8857 ns
    sigma_c2     = 3.699e-24 / (2 x (4.145e-6)^2) = 3.699e-24 / 3.4362e-11 = 1.0765e-13 s
    theta term   = 0.8857e-9 x 1.0765e-13 = 9.535e-23 s2
    LPT term     = 2 x (1.0765e-13)^2 = 2.32e-26 s2
    sigma_edge   = sqrt(9.537e-23 s2) = 9.77 ps

The bench printed an effective theta of 0.8856 ns and 9.765 ps for this edge, and `tests/jitter.test` (model-hand-example) checks the same numbers. The falling edge of the same stage carries four times the current and gives 3.26 ps. The ten edges together predict 25.38 ps of period jitter.

## The trnoise sources

ngspice devices make no noise in a transient, so the bench adds a trnoise current source to each ring node in a copy of the netlist. A source with RMS amplitude A and step T has a one-sided density of 2 A^2 T at low frequency, so stage 3's source gets

    A = sqrt(S_i / (2 T)) = sqrt(3.699e-24 / (2 x 138e-12)) = 115.8 nA

T is the largest whole picosecond that is at most a twentieth of the shortest 10 to 90 % ring edge, 2.76 ns (ring3 falling) at tt, so 138 ps. trnoise interpolates linearly between its samples, so its density falls as sinc^4(pi f T), which costs nothing at the frequencies that an edge of 2 ns integrates. `tests/noise.test` checks the convention against the RMS voltage of an RC filter, and the static case of `make test` checks the sized source against `.noise` of a stage held at its threshold.

The period jitter is the standard deviation of the periods of `out` at vdd/2. Three runs each drop their first 10 periods and measure 54, so 162 periods in all. A fourth run keeps every source at the same T with no amplitude and gives the numerical floor over 50 periods, which must stay below a tenth of the noisy figure. The sources stay in that run because their breakpoints set ngspice's time grid. trnoise does not repeat from run to run in this ngspice, whatever the seed, so each jitter figure is one draw, with a statistical spread of about 6 % over 162 periods. The mean period of the noisy runs, 27.87 ns in the runs below, matches the osc bench's 35.9 MHz.

On the schematic the floor is set by the output buffer, not by the ring. In copies of the floor run on the schematic at tt (T of 89 ps, 54 periods), the periods of `out` spread by 1.61 ps while those of `ring1` and `ring3` spread by 0.21 and 0.22 ps. A cubic fit through four samples around each crossing in place of the linear interpolation left the figure at 1.45 ps, so the crossing interpolation is not the cause. The buffer's fast edge falls at a different place on the time grid each period, and the default truncation error tolerance (trtol 7) lets its crossing wander by a picosecond or more. At trtol 1 the spread at `out` fell to 0.34 ps, at a reltol of 1e-4 to 0.24 ps at 7 % more time, and at half the step cap to 0.86 ps. On the extracted block (T of 205 ps, 41 periods) the floor at `out` was 1.51 ps, of which the ring nodes' own spread was 0.46 ps, and trtol 1 took them to 0.51 and 0.30 ps. So on the extracted block the ring's own numerical spread is a large part of what is left.

The noise runs use trtol 2. On the schematic the floor run then gives 0.60 ps over its 50 periods (1.63 ps at trtol 7, 0.35 ps at trtol 1, each in 21 to 22 s). One noisy run on the extracted block took 137.0 s at trtol 7, 137.3 s at trtol 2 and 140.5 s at trtol 1, side by side on three cores, so trtol 1 would have made the noise runs cost more. The noisy runs carry the same setting, so the numerical part of their figure shrinks with the floor.

## How well it agrees

| Netlist at tt | predicted_jitter_ps | period_jitter_ps | model_error_pct | noiseless_jitter_ps |
|---|---|---|---|---|
| extracted | 25.38 | 26.79 | 5.2 | 1.24 |
| schematic | 32.87 | 35.53 | 7.5 | 1.15 |
| extracted, plain theta and mean density | 44.43 | 28.27 | 57.2 | 1.24 |
| schematic, plain theta and mean density | 36.47 | 36.04 | 1.2 | 1.15 |
| extracted, main inverters and bias of design review B7 and B8 | 20.72 | 19.02 | 8.9 | 1.84 |
| extracted, bias devices and resistor of design review V3, interleaved stages (L1) | 26.75 | 26.30 | 1.7 | 1.63 |
| extracted, the same sizes, before the decision-span change | 26.75 | 25.98 | 2.9 | 1.63 |
| extracted, the same sizes, after it, two draws | 26.75 | 27.27 and 26.12 | 1.9 and 2.4 | 1.63 |
| schematic, the same sizes, before it | 16.82 | 17.08 | 1.6 | 1.63 |
| schematic, the same sizes, after it, two draws | 16.82 | 15.67 and 17.08 | 7.3 and 1.6 | 1.63 |
| extracted, the first charged runs, fresh draw | 26.75 | 27.85 | 4.0 | 1.63 |
| extracted, the same at the netlist reader's commit | 26.75 | 26.18 | 2.2 | 1.63 |
| extracted, the same with the thresholds from the bias mean | 26.75 | 25.95 | 3.1 | 1.63 |
| extracted, the present charged runs at trtol 1, two draws | 26.87 | 27.23 and 25.15 | 1.3 and 6.8 | 0.53 |
| extracted, the present bench (trtol 2) | 26.87 | 28.32 | 5.1 | 0.59 |
| schematic, the present charged runs at trtol 1, three draws | 17.15 | 15.28, 19.37 and 16.42 | 12.2, 11.5 and 4.4 | 0.35 |
| schematic, the present bench (trtol 2), three draws | 17.19 | 18.44, 16.72 and 18.23 | 6.8, 2.8 and 5.7 | 0.60 |

The first two rows are `signoff sim signoff/ro_steal5_sky130.toml jitter --corner tt`, with and without `--schematic`, on 2026-12-24, on the first cut's sizes, as are the figures of stage 3 above. The fifth row is the sign-off run of the resized block on the same day, whose noise step was 190 ps. Two timed `.ci/run`s of the same commit drew 19.70 and 21.08 ps against the same prediction (5.2 and 1.7 %). The sixth row is the sign-off run of the layout and matching repair, with a noise step of 205 ps. There the falling edges, slowed by the longer bias NMOS, carry 83 % of the predicted variance. The last four rows are of 2026-12-25. The extracted rows are `signoff sim signoff/ro_steal5_sky130.toml jitter --corner tt` at commit 2c3db2a, and the sign-off run of the timed `.ci/run` at dfb57fe and the same `signoff sim` at 724acd3, and the schematic rows the same bench with `--schematic` at 2c3db2a, and at dfb57fe and on the working tree just before it, which wrote the same decks. The change split the bench's model steps into a procedure of their own and changed no deck. On the schematic the floor of 1.63 ps is above a tenth of the 15.67 ps draw, so that run failed the bench's floor check (design review, D2). The third and fourth rows are the bench as first built, in the sign-off run and on the schematic on the same day. Each simulated figure is one trnoise draw. The same noise sources gave 25.8, 27.7 and 26.1 ps over 123 periods each with a reltol of 1e-5, with Gear integration and with T at 34 ps, and 22.6 ps over 162 periods as the bench runs them, so the transient does not depend on those settings by more than its own spread.

The last seven rows are of 2026-12-25, each with no cache or with `build/jitter/cache` deleted first, and every run of the present bench printed `reused_runs = 0`. The three rows of the first charged runs are `bin/enaros jitter` or `signoff sim ... jitter --corner tt` on one extracted netlist, at c309713, at 5028f63 and at d9d011b. The first two give the same per-edge figures to every printed digit. The third moved both thresholds down by 0.4 mV and the prediction from 26.7459 to 26.7475 ps. The present bench's rows are `signoff sim signoff/ro_steal5_sky130.toml jitter --corner tt`, with and without `--schematic`, at b9e16f1 and at 62e92d9. Its prediction on the extracted block is 26.8714 ps, 0.46 % above the first charged runs with the same thresholds. On the schematic it is 17.19 ps against 16.82 ps, 2.2 % above. The floor sits at a twenty-eighth of the lowest schematic draw and at a forty-eighth of the extracted one.


## Other styles

The bench also runs on the current-starved and inverter styles of `styles/`, each rendered as the cell `ro_steal5`. It reads from the schematic's two stage subcircuits which of the bias lines `vbp` and `vbn` and the switch gate `vc` a style has. It probes and holds only those, and the thresholds and fixtures get only the ports that the stage has. On ro_steal5 it writes the same decks as before. The stealing schematic at tt, run before that change (at a1ca3e5) and after it (at 258de71), gave the same thresholds, per-edge lines and prediction (17.1859 ps). Its 20 decks, the noisy and floor netlists and the tables of the noiseless, reference and charged runs were the same byte for byte, and only the trnoise draws differed.

The table gives the three schematics at tt, rendered from `blocks/*/sizes.sky130.tcl` into `build/`, each with `signoff sim CONFIG jitter --corner tt --schematic` on one core with one job and an empty cache, at 258de71 on 2026-12-25. The sizes of the starved and inverter styles are first guesses.

| Style | period_ns | predicted_jitter_ps | period_jitter_ps | model_error_pct | noiseless_jitter_ps | noise_step_ps | Run time |
|---|---|---|---|---|---|---|---|
| stealing | 13.454 | 17.186 | 17.259 | 0.4 | 0.597 | 89 | 2 min 48 s |
| current-starved | 13.752 | 37.833 | 37.689 | 0.4 | 0.417 | 57 | 1 min 26 s |
| inverter | 99.615 | 20.717 | 20.781 | 0.3 | 1.617 | 237 | 1 min 28 s |
| inverter, `--after 1.5` | 99.613 | 22.394 | 21.956 | 2.0 | 1.617 | 237 | 1 min 31 s |
| inverter, `--after 2` | 99.616 | 22.577 | 22.048 | 2.4 | 1.617 | 237 | 1 min 40 s |

Each simulated figure is one draw. Every run printed `reused_runs = 0`.

**The inverter style's cells.** Its 4 um devices make a slow ring, 10 MHz at these sizes, with theta from 7.0 to 16.0 ns and the 10 to 90 % edges from 4.8 to 23.6 ns. On its falling edges h does not die out within the eight cells. The last cell, at 11/8 of theta, still gives 1/h of 10.5 to 11.3 uA against an I_net of 9.2 to 10.8 uA, although by the end of that cell the node is within 0.17 V of ground. Of the plain model's 1/I_net^2, that cell carries 0.76 to 0.90 on the inverter's falling edges, 0.32 to 0.55 on its rising edges, at most 0.19 on the stealing schematic and at most 0.21 on the starved one.

A copy of the bench whose cells ran from -7/8 to 23/8 of theta (a script that replaced the cells, on the working tree just before 258de71) shows how far it goes. After the output's crossing, 1/h on each falling edge stayed between 10 and 16 uA until about the time at which the next stage's output crosses its threshold, 1 plus the next stage's theta over this one's, which is 1.9 to 2.9 theta here. Past that it fell away, for stage 1 to 35 uA at 17/8 and then changed sign. Stage 4's next stage also drives the buffer, and its theta of 13.3 ns is almost twice stage 4's, so there 1/h was still 11.6 uA at 23/8. A charge on a low node keeps slowing the next stage's pull-up until that stage's output has crossed. From 13/8 of theta on, each cell of a rising edge carried at most 0.2 of 1/I_net^2. On one set of sources that copy predicted 22.76 ps with all its cells and 21.61 ps with only the eight of the bench. Five draws of the same sources gave 22.33 ps over 810 periods, whose statistical spread is about 2.5 %.

`--after` lets the cells reach further. The bench's overlap rule, applied to the edges of the inverter's noiseless run, lets them reach 2 thetas past the output's crossing, and at 2.25 stage 1's rising cells (theta 16.0 ns) meet its falling ones. At `--after 2` the falling edges' effective theta rose from 7.5 to 11.9 ns to 11.7 to 22.1 ns, and the prediction by 9 %, from 20.72 to 22.58 ps. Only stage 4's falling edge still ends on a cell with much weight, 0.67 of 1/I_net^2. At `--after 1.5` the last cell of the falling edges of stages 3 to 5 still carried 0.51 to 0.78 of it. The falling edges carry less of the variance than the rising ones, because their I_net is about twice as large, which is why the prediction moves by only 9 %. The inverter's floor, 1.62 ps, is 7 to 8 % of its draws, against 3.5 % on the stealing schematic, because its slower edges turn the same time-step error into more time.
