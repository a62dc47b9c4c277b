# The jitter model

Enaros predicts the period jitter of a ring from each stage's thermal noise, the current with which the stage drives its output through the next stage's threshold, and the time over which the output collects noise on its way there. The jitter bench then checks the prediction against a transient of the same netlist with trnoise sources on the ring nodes.

## One edge

Take one stage and one edge. The output node collects a noise current on top of the stage's net current I_net. Near the threshold the node is a capacitor fed by a current, so a noise charge q that stays on the node moves the crossing by q / I_net. White noise of one-sided density S_i integrated over a time theta gives a charge variance of S_i theta / 2, so the crossing time has a variance of theta sigma_c2, with

    sigma_c2 = S_i / (2 I_net^2)    (seconds)

The last-passage form of the reference thesis (A Ring Oscillator Based Truly Random Number Generator, Section 2.4.2, equation 2.29) adds the repeated crossings of a slow edge:

    sigma_edge^2 = 2 sigma_c2^2 + theta sigma_c2

The thesis writes its density two-sided in equation 2.27, so our one-sided S_i is halved. For our stages sigma_c2 is about 1e-13 s against a theta of about 1 ns, so the first term adds well under 1 %.

## Effective theta

The thesis takes theta as the time from the input's threshold crossing to the output's, and assumes that every bit of charge collected in that time reaches the crossing whole. On the schematic of ro_steal5 that plain model agreed with trnoise within about 1 %. On the extracted block it does not. A small charge put on a rising output moves the ring's phase only by 1/(6.5 to 7.5 uA) per coulomb through most of the edge, against the 1/(3.9 to 4.1 uA) that the fixture's I_net gives. The plain model predicted 44.4 ps there against 28.3 ps from trnoise, 57 % too high (design review, M1). We have not found where the charge goes. The extracted coupling capacitors and the diffusion capacitance are not the cause, because with either removed the model still missed by 57 and 74 %.

So the bench measures the sensitivity instead of assuming it. Eight noiseless runs of the ring each put a small charge on every stage output, in cells of a quarter theta from half a theta before the input's crossing to half a theta after the output's. The node still carries noise into the phase just outside the span between the two crossings, which is why the cells reach past it. Each charge is a triangle at most theta/16 wide, sized for a step of 3 % of theta. The ring's phase step h per unit charge is the shift of the edge's own crossing a period after the charge less its shift a period before. The edges take their charges in time order, two periods apart, so no other charge falls between the two readings. Each charge takes the sign that keeps the ring nearest where the charges were aimed, since a positive charge brings a rising edge forward and holds a falling edge back. The effective theta is

    theta_eff = theta I_net^2 (sum of h^2 over the eight cells) / 4

which equals theta where h is 1/I_net inside the span and zero outside, and replaces theta in the formula above. Charge more than half a theta outside the span is not counted. The charged runs use the same 20 ps step cap and tolerances as the noiseless run that they are read against, and the sensitivities agree within 1 to 2 % with runs at a 10 ps cap and at a reltol of 1e-5 read against baselines at the same settings.

## One period

A period holds one rising and one falling edge of every stage. The ten edges are independent, so their variances add:

    sigma_period^2 = sum over stages (sigma_rise^2 + sigma_fall^2)

The edges differ. Stage 1 is a NAND, ring5 carries the buffer and the longest wire, and a stealing stage rises far more slowly than it falls. Every edge is therefore measured on its own.

## Where the numbers come from

`bin/enaros jitter` takes the netlist under test (schematic or extracted) and works in five steps.

1. A noiseless transient of the ring, enabled at 1 ns with 20 fF on `out` as in the other benches, with a 20 ps step cap, run until ring1 has risen 7 times. It gives each stage's crossing times, theta, the voltages on the stage's terminals at its output's crossing, the period and the 10 to 90 % edge times of every ring node.
2. Each stage's threshold, from a DC sweep of the schematic stage with its stealing switch held off (`vc` at 0 V), as in the window bench. The output of stage k is judged against the threshold of stage k+1, and stage 5 against the NAND of stage 1.
3. A fixture for every stage and edge. The schematic stage is held at the terminal voltages of step 1, its switch gate at the voltage it had, and its output forced to the threshold by a voltage source. The `.op` current through that source is I_net. A 1 Ohm current-controlled voltage source across the same current turns the output noise current into a voltage, so `.noise` reports S_i directly. On an extracted netlist the stage's nets also carry their extracted wiring capacitance to ground. That capacitance sits across the forcing source or on inner nodes, and changes neither I_net nor S_i at the low frequencies where S_i is read.
4. The eight charged runs of the effective theta.
5. The model, with one density per stage, since the transient can give each ring node only one source. It is the mean of the stage's two edge densities, each weighted by theta_eff / (2 I_net^2), the variance that a unit density gives the edge. The ring's sum is then what each edge's own density would give. The rising edges carry most of the variance, so the weighted mean lies near their density.

The kit's devices have strong flicker noise, and in the fixtures it stays above 5 % of the total up to several hundred MHz, so no decade of the total density is flat within 5 %. ngspice lists every device's flicker generator (`1overf`) when `.noise` is given a summary count, so the fixture subtracts their sum from the total and reads S_i as the mean over the lowest decade in which the rest stays within 5 %. That white part is flat from 1 kHz up in every fixture so far. The transient carries white noise only, so the jitter that Enaros reports leaves flicker noise out.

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

The period jitter is the standard deviation of the periods of `out` at vdd/2. Three runs each drop their first 10 periods and measure 54, so 162 periods in all. A fourth run keeps every source at the same T with no amplitude and gives the numerical floor over 50 periods, which must stay below a tenth of the noisy figure. The sources stay in that run because their breakpoints set ngspice's time grid. trnoise does not repeat from run to run in this ngspice, whatever the seed, so each jitter figure is one draw, with a statistical spread of about 6 % over 162 periods. The mean period of the noisy runs, 23.092 ns, matches the osc bench's 43.3 MHz.

## How well it agrees

| Netlist at tt | predicted_jitter_ps | period_jitter_ps | model_error_pct | noiseless_jitter_ps |
|---|---|---|---|---|
| extracted | 25.38 | 26.79 | 5.2 | 1.24 |
| schematic | 32.87 | 35.53 | 7.5 | 1.15 |
| extracted, plain theta and mean density | 44.43 | 28.27 | 57.2 | 1.24 |
| schematic, plain theta and mean density | 36.47 | 36.04 | 1.2 | 1.15 |
| extracted, main inverters and bias of design review B7 and B8 | 20.72 | 19.02 | 8.9 | 1.84 |
| extracted, bias devices and resistor of design review V3, interleaved stages (L1) | 26.75 | 26.30 | 1.7 | 1.63 |

The first two rows are `signoff sim signoff/ro_steal5_sky130.toml jitter --corner tt`, with and without `--schematic`, on 2026-12-24, on the first cut's sizes, as are the figures of stage 3 above. The fifth row is the sign-off run of the resized block on the same day, whose noise step was 190 ps. Two timed `.ci/run`s of the same commit drew 19.70 and 21.08 ps against the same prediction (5.2 and 1.7 %). The sixth row is the sign-off run of the layout and matching repair, with a noise step of 205 ps. There the falling edges, slowed by the longer bias NMOS, carry 83 % of the predicted variance. The third and fourth rows are the bench as first built, in the sign-off run and on the schematic on the same day. Each simulated figure is one trnoise draw. The same noise sources gave 25.8, 27.7 and 26.1 ps over 123 periods each with a reltol of 1e-5, with Gear integration and with T at 34 ps, and 22.6 ps over 162 periods as the bench runs them, so the transient does not depend on those settings by more than its own spread.
