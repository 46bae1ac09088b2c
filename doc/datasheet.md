# shroudhold datasheet

shroudhold is a fully differential bipolar track-and-hold for a 10-bit, 100 MS/s converter on IHP SG13G2. It samples a 1 Vpp differential input on two 1 pF cap_cmim hold capacitors through emitter-follower switches steered by current, and it drives the converter's sampling network through emitter followers. In hold, the input leaks through each switch's base-emitter capacitance. Replica npn13G2 junctions couple each hold node to the opposite side's buffer output and cancel that leakage, and because they are junctions of the same kind, the cancellation tracks the switch over process, bias and temperature. Hold-mode feedthrough stays at least 89.4 dB down at every corner (extracted core).

The IP runs from one 3.1 to 3.5 V supply over -40 to 125 C and takes the converter's 1.2 V CMOS clock. It contains no logic. The switch core (th_core) is drawn, and every figure of the whole IP in this datasheet was simulated with the core's extracted netlist and the other four blocks as schematics with estimated wire loads.

## Ports

| port | direction | level |
|---|---|---|
| VCC | supply | 3.3 V (3.1 to 3.5 V) |
| VSS | supply | 0 V, substrate |
| VINP, VINN | analog input | 1.60 V common mode (±50 mV), 1 Vpp differential full scale |
| CLK, CLKB | clock input | complementary 1.2 V CMOS (1.08 to 1.32 V swing), 50 to 100 MS/s, 50 % duty |
| WDEN | static input | watchdog enable, tie to VCC; low disables the watchdog (test only) |
| VOUTP, VOUTN | analog output | common mode about 1.13 V at 3.3 V and 27 C, 1 Vpp differential full scale, gain +1.0 |

The input buffer presents the bases of its input pair, and you can drive it from a 50 ohm source per side. Each output drives the converter's sampling network, characterized as 150 ohm in series with 0.5 pF plus 50 fF of routing.

## Using the track-and-hold

The IP tracks while CLK is high and holds while CLK is low. A full-scale step is acquired to 0.5 mV within 3.6 ns of the rising CLK edge (3.52 ns at the slow corner), so the 5 ns track phase at 100 MS/s leaves margin. The testbenches read the held output 4.5 ns after the falling CLK edge, and the held samples lag the input by 0.18 to 0.28 ns (`make corners`). The reference starts by itself within 0.16 us after the supply is up.

A held value cannot be kept indefinitely. The hold nodes droop by the output followers' base current, and a long enough hold would take the switch device Q5 past the 1.5 V rating of npn13G2. The clock shifter therefore holds a watchdog. When CLK stays low for longer than its firing time, it puts the switch back into track, and the next CLK high releases it, so the first hold after a restart is a normal one. The figures below come from `make corners` (extracted core); the first sample is read with a full-scale input held at a fixed level.

| watchdog figure | tt | slow | fast |
|---|---|---|---|
| firing time from the falling CLK edge to SAMP at mid-swing (ns) | 11.8 | 13.6 | 10.3 |
| largest npn13G2 Vce from the hold edge, clock stopped in hold with a full-scale 47 MHz input (V) | 1.44 | 1.41 | 1.36 |
| first sample after a 40 ns stop, against the sample taken at the stop (mV) | -0.65 | -0.76 | -0.50 |

Every hold shorter than the shortest firing time, 10.3 ns at the fast corner, is kept, so with a 50 % duty cycle you must clock the IP at 48.4 MS/s or faster, and 50 MS/s leaves a small margin. The sign-off holds the firing time to at least 7.5 ns, one and a half normal holds, at every corner. A clock driver that stops with both inputs low is also safe, because the clock shifter then selects track. WDEN enables the watchdog and must be tied to VCC in use. The feedthrough testbenches hold WDEN low, because their 42.6 ns hold would otherwise end in track, and a normal 5 ns hold never reaches the watchdog, so the switch they measure is the switch in use. The IP is characterized up to full scale. At twice full scale (the stress bench's over-range case) npn13G2 devices reach 1.73 V at the slow corner, so you should clamp the input ahead of the IP where such faults can occur.

The differential pedestal (hold step) is a fixed offset on each die, set mostly by device mismatch. It is not trimmed inside the IP, so you must remove it with the converter's own offset calibration.

## Feedthrough cancellation

In hold, each switch follower Q5 is off, and the input reaches its hold node through Q5's base-emitter capacitance, about 7,250 ppm of the input. Six strings of five diode-connected npn13G2 junctions (five of Nx=10 and a trim string of Nx=3) couple each hold node to the opposite side's node A, which carries the inverted signal, so the strings' current cancels Q5's. The strings are junctions of the same profile as Q5's, so their capacitance follows Q5's over process and temperature. Their cells' own metal puts about 4 fF on each string mid-node, which makes a string's coupling change faster than its junctions over process. A crossed metal strap of about 2.6 fF from each string top onto its hold carries a fixed part of the cancellation, so that the strings need fewer junctions and the remaining fixed parts cancel each other. The opposite A drives the string tops through R_X, a 0.5 by 49.6 um rsil resistor, so that the strings see the signal as late as Q5 sees it through its base resistor R_B.

The feedthrough bench reports the residual at 47 MHz in two parts, in ppm of the differential input: the in-phase part, positive when the held output follows the input (the strings cancel too little), and the quadrature part, positive when the held output leads the input (the strings' delay is too long). The parts are fitted against the input tone over the same window as the attenuation.

`make tracking` runs the whole IP's feedthrough bench at tt at -40, 27 and 125 C and at the slow and fast corners, once with the replica strings on the extracted core and once with one fixed cap_cmim a side (w = l = 2.36 um, nulled in phase at tt and 27 C) in their place on a patched copy of the schematic core (`doc/results/tracking.md`, `doc/plots/tracking.png`).

| condition | strings, extracted (dB) | in-phase, quadrature (ppm) | fixed cap_cmim, schematic (dB) | in-phase, quadrature (ppm) |
|---|---|---|---|---|
| tt, -40 C | 82.7 | -12, -72 | 73.3 | -11, -217 |
| tt, 27 C | 89.8 | -14, -29 | 73.2 | -4, -219 |
| tt, 125 C | 77.5 | -76, +110 | 73.0 | -4, -225 |
| slow (3.1 V, -40 C) | 89.4 | -30, +16 | 64.8 | +545, -184 |
| fast (3.5 V, 125 C) | 95.1 | +17, +3 | 64.1 | -574, -239 |

The strings stay between 77.5 dB (tt, 125 C) and 95.1 dB (fast), with their in-phase part within -76 to +17 ppm. A fixed capacitor holds its null over temperature at tt, because Q5's reverse-biased junction moves little with temperature, but on this kit it drifts over the process corners with Q5's junction capacitance, and it keeps about 220 ppm of quadrature, which no delay corrects. At tt and 125 C the strings' quadrature rises to +110 ppm, because the strings' conduction there and the rsil R_X both rise with temperature, while the fast corner (also at 125 C) reads +3 ppm.

![feedthrough over temperature and process, strings and fixed capacitor](plots/tracking.png)

The `make tracking` runs above were made before the clock shifter gained its watchdog, which the feedthrough bench holds off. With the watchdog in place, `make corners` reads 89.7, 89.4 and 95.1 dB at tt, slow and fast, within 0.1 dB of the strings' figures in the table.

Under mismatch the in-phase part moves with the area draws of the Q5 units and the replica junctions, while the quadrature part stays small. `make mc` runs the whole IP's feedthrough bench over the same 30 fixed-seed samples as the pedestal at each corner (extracted core, `doc/results/mc.md`). Every sample gave a figure.

| corner | mean (dB) | sigma (dB) | worst (dB) | under 60 dB | under 65 dB | in-phase, mean ± sigma (ppm) | quadrature, mean ± sigma (ppm) |
|---|---|---|---|---|---|---|---|
| tt | 77.2 | 6.3 | 66.0 | 0 | 0 | -75 ± 193 | -38 ± 31 |
| slow | 77.8 | 8.1 | 65.0 | 0 | 1 | -87 ± 213 | +12 ± 22 |
| fast | 79.6 | 8.2 | 67.6 | 0 | 0 | -39 ± 171 | -5 ± 35 |

No sample lies under 60 dB at any corner, and the worst at each corner is the same draw (sample 24). On the core before the replica array was redrawn, the same bench read a worst of 63.5, 58.9 and 60.8 dB at tt, slow and fast.

![feedthrough over 30 mismatch samples a corner, extracted core](plots/feedthrough_mc.png)

A hold much longer than a clock period behaves differently. The replica strings conduct a little at 125 C, which is a small conductance from the opposite node A into each hold, so in a continuous hold the held output follows the integral of the input and the feedthrough falls at low frequency. The model's curve in the feedthrough plot shows that fall at the fast corner, and the whole IP's feedthrough bench run at 5 MHz with a 200 ns hold at the fast corner (`make model`, extracted core) reads 58.6 dB, almost all of it in quadrature (+1,174 ppm against +40 ppm in phase). That rate moves the held output by at most 0.18 mV for each volt of input change over a 5 ns hold, inside the 1 mV droop limit, and the 200 ns of droop behind the 5 MHz figure raises the strings' conduction above its value at the start of a hold. A normal 5 ns hold at 100 MS/s is therefore not affected.

## Blocks

| block | function |
|---|---|
| th_bias | self-biased reference with start-up, current times rppd flat over temperature |
| th_clkshift | folds the 1.2 V clock to the SAMP and HOLD levels of the steering pairs, and returns the switch to track when a hold does not end |
| th_inbuf | degenerated npn pair with 150 ohm rppd loads (gain 1) |
| th_core | switch followers Q5, steering pairs, 1 pF holds and replica strings (drawn) |
| th_outbuf | emitter followers on sg13_hv_nmos sinks |

The whole IP draws 55.7 mW at 3.3 V and 27 C.

## Specification and results

Each figure is labelled by its source: "extracted" means the whole IP with th_core's extracted netlist and the other blocks as schematics, "schematic" means schematic blocks alone, and "model" means the Python model fitted at the same corner. The runs are `make corners` (`doc/results/corners.md`), `make mc` (`doc/results/mc.md`), `make model` (`doc/results/model.md`) and `signoff run`. Corners: tt (3.3 V, 27 C), slow (ss, wcs passives and HBTs, 3.1 V, -40 C), fast (ff, bcs passives and HBTs, 3.5 V, 125 C).

| row | limit | tt | slow | fast | worst | source, run | status |
|---|---|---|---|---|---|---|---|
| feedthrough at 47 MHz (dB) | at least 60 | 89.7 | 89.4 | 95.1 | 89.4 at slow | extracted, make corners | met |
| acquisition, 1 V step to 0.5 mV (ns) | at most 4 | 3.04 | 3.52 | 2.62 | 3.52 at slow | extracted, make corners | met |
| pedestal, mean ± 3 sigma (mV) | within ±2 | -0.27 ± 4.04 | -0.22 ± 3.67 | -0.26 ± 4.18 | -4.44 at fast | extracted, make mc (30 samples a corner) | missed |
| SFDR, 10.9375 MHz, 64 samples (dB) | at least 60 | 66.0 | 71.9 | 63.8 | 63.8 at fast | extracted, make corners | met |
| droop over 5 ns, -40 C / 125 C (mV) | at most 1 | 0.13 / 0.57 | 0.22 / 0.64 | 0.10 / 0.51 | 0.64 at slow, 125 C | extracted, make corners | met |
| npn13G2 Vce, 3.1 V / 3.5 V (V) | at most 1.5 | 1.19 / 1.23 | 1.25 / 1.29 | 1.12 / 1.12 | 1.29 at slow, 3.5 V | extracted, make corners | met |
| power (mW) | at most 70 at tt | 55.7 | 46.5 | 66.0 | 55.7 at tt | extracted, make corners | met |
| SNDR, 10.9375 MHz, 64 samples (dB) | at least 56 | 66.0 | 71.7 | 63.6 | 63.6 at fast | extracted, make corners | met |
| reference loop margin (dB) | at least 6 | 9.18 | 9.24 | 8.84 | 8.84 at fast | schematic, signoff run | met |
| reference start-up, loaded by the landed fan-out (us) | at most 2 | 0.075 | 0.153 | 0.105 | 0.153 at slow | schematic, signoff run | met |
| core alone, feedthrough at 47 MHz (dB) | at least 60 | 89.6 | 89.4 | 95.8 | 89.4 at slow | extracted core alone, signoff sim of core_feedthrough | met |
| model against transistors, feedthrough (dB) | at most 3 | 0.24 | 0.51 | 0.72 | 0.72 at fast | model and extracted, make model | met |
| stretch: feedthrough at 47 MHz (dB) | at least 70 | 89.7 | 89.4 | 95.1 | 89.4 at slow | extracted, make corners | met |
| stretch: SFDR at 48.4375 MHz (dB) | at least 60 | 61.9 | 60.9 | 60.9 | 60.9 | extracted, signoff run in CI | met |

The project adds rows of its own:

| row | limit | tt | slow | fast | source, run | status |
|---|---|---|---|---|---|---|
| gain of the held record (V/V) | 0.9 to 1.1 | 1.013 | 1.030 | 0.989 | extracted, make corners | met |
| reference current times rppd, spread from -40 to 125 C (%) | at most 10 | 0.08 | 0.56 | 0.56 | schematic, signoff run | met |
| off Q5 and Q7 reverse bias in hold (V) | at least 0 | 0.18 | 0.16 | 0.09 | extracted, make corners | met |
| Vce after the clock driver stops with both inputs low (V) | at most 1.5 | 1.16 | 1.20 | 1.08 | extracted, make corners | met |
| Vce from the hold edge after the clock stops in hold (V) | at most 1.5 | 1.44 | 1.41 | 1.36 | extracted, make corners | met |
| watchdog firing time (ns) | at least 7.5 | 11.8 | 13.6 | 10.3 | extracted, make corners | met |
| rppd noise in .noise against 4kTR (ratio) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | schematic, signoff run | met |
| model SFDR, 4096 samples at 10.96 MHz (dB) | at least 60 | 70.9 | 70.2 | 66.8 | model, make model | met |

## Sampled noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the sampled noise is a `.noise` estimate. The noise bench holds the IP in track, integrates the differential noise at the hold nodes from 100 kHz to 100 GHz, and adds kT/C of the two 1 pF hold capacitors (91 uV rms differential at 27 C). Adding kT/C to the track-mode noise counts the switch's own share twice, so the estimate errs high.

| share, rms differential (uV) | tt | slow | fast |
|---|---|---|---|
| input buffer | 153 | 138 | 168 |
| R_B | 200 | 174 | 233 |
| switch (Q5, Q7, Q6, tails) | 117 | 108 | 129 |
| everything in track | 281 | 250 | 319 |
| kT/C | 91 | 76 | 110 |
| total (.noise estimate) | 295 | 261 | 338 |

The figures come from `signoff sim signoff/shroudhold.toml noise`. At the fast corner the estimate exceeds the design target of 300 uV by 38 uV. That target is the design's own and not a row of the specification.

## Long records from the model

A 64-sample record is as long as CI can simulate on transistors. The model takes the buffer's static transfer, the track bandwidth, the feedthrough and the sampled noise from block runs at each corner and computes records of 4096 samples. Its cycle counts are odd, so 10.96 and 48.41 MHz stand in for the transistor records' 10.9375 and 48.4375 MHz. SNDR includes the sampled noise of the `.noise` estimate above. The table below is from `make model`.

| input (MHz) | SFDR tt (dB) | SNDR tt (dB) | SFDR slow (dB) | SNDR slow (dB) | SFDR fast (dB) | SNDR fast (dB) |
|---|---|---|---|---|---|---|
| 1.54 | 71.8 | 61.5 | 70.9 | 62.5 | 67.6 | 59.7 |
| 10.96 | 70.8 | 61.4 | 70.1 | 62.4 | 66.9 | 59.6 |
| 24.44 | 70.9 | 61.4 | 70.2 | 62.4 | 66.9 | 59.6 |
| 36.65 | 71.1 | 61.4 | 70.4 | 62.4 | 67.1 | 59.6 |
| 48.41 | 71.5 | 61.4 | 70.7 | 62.5 | 67.4 | 59.7 |

The model's feedthrough against the transistors at 47 MHz (the model bench of `make model`, extracted core):

| corner | model (dB) | transistors, extracted (dB) | difference (dB) |
|---|---|---|---|
| tt | 89.47 | 89.71 | 0.24 |
| slow | 88.90 | 89.40 | 0.51 |
| fast | 95.86 | 95.15 | 0.72 |

The model also predicts a pedestal sigma of 0.86, 0.87 and 1.11 mV at tt, slow and fast from the junction charge of the Q5 and Q7 units alone, against 1.22 to 1.39 mV over the mismatch samples, and a droop of 0.24 to 0.28 mV at the corner's own temperature.

The plots in this section and under the transistor waveforms are drawn by `make datasheet` from the runs of `make corners`, `make mc` and `make model` named above.

![feedthrough against frequency, model with transistor points](plots/feedthrough.png)

![long-record SFDR and SNDR against input frequency, model](plots/model_sweep.png)

![spectrum of the model's 4096-sample record at tt](plots/model_spectrum.png)

The model's feedthrough agrees with the transistors within 0.72 dB at every corner. At a null near 30 ppm of Q5's coupling the small-signal couplings alone miss the junctions' change over the 1 Vpp swing, so the model adds a full-scale block run of the core at the tone (design notes). Its SFDR reads higher than the 64-sample transistor records (70.8 against 66.0 dB at tt, and 71.5 against 61.9 dB near Nyquist) because it leaves out the dynamic and thermal distortion of the switch and the output followers, so treat the model's SFDR as an upper bound. Its SNDR is set by the sampled noise, which the transistor records do not contain.

## Transistor waveforms

![spectrum of the 64-sample record, extracted core](plots/record_spectrum.png)

![acquisition of a full-scale step, extracted core](plots/acquisition.png)

![pedestal over 30 mismatch samples a corner, extracted core](plots/pedestal.png)

## Layout

The switch core th_core is drawn by `layout/th_core.py` and measures 145.6 by 272.1 um (39,615 um2). The Q5 and Q7 units of both sides stand interleaved in one common-centroid row with end dummies, the replica strings of both sides form one symmetric array with each string's five cells abutted, R_X and the crossed strap of each side stand in the gap between the array and that side's hold riser, and the two hold capacitors stand side by side. signoff's DRC finds no error, its LVS matches 82 devices and 9 ports, and extraction adds 1236 fF of wiring capacitance. The straps of a string add at most 0.31 fF to a mid-node beyond the 1.4 to 4.1 fF of its two cells' own metal (`make core`). Every N+ area lies within 5.8 um of a substrate tie (the kit's LU.b allows 20 um). The other four blocks are not drawn yet.

![th_core layout](th_core_layout.png)

## What is not met

The pedestal misses its limit. Mean minus 3 sigma reaches -4.44 mV against ±2 mV, with a sigma of 1.22 to 1.39 mV over 30 mismatch samples. The kit draws every npn13G2 instance's emitter area with a 10 % sigma, and each of the four Q5 units a side moves the pedestal by 0.33 mV for 10 % of its area (`make pedestal-budget`, schematic core). The four units that acquisition needs set a floor of 0.93 mV of sigma before anything else. On each die the pedestal is a fixed offset, so the converter's offset calibration can remove it, but the row judges it before trim.
