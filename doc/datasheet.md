# shroudhold datasheet

shroudhold is a fully differential bipolar track-and-hold for a 10-bit, 100 MS/s converter on IHP SG13G2. It samples a 1 Vpp differential input on two 1 pF cap_cmim hold capacitors through emitter-follower switches steered by current, and it drives the converter's sampling network through emitter followers. In hold, the input leaks through each switch's base-emitter capacitance. Replica npn13G2 junctions couple each hold node to the opposite side's buffer output and cancel that leakage, and because they are junctions of the same kind, the cancellation tracks the switch over process, bias and temperature. Hold-mode feedthrough stays at least 88.0 dB down at every corner (`make corners`, three drawn blocks extracted).

The IP runs from one 3.1 to 3.5 V supply over -40 to 125 C and takes the converter's 1.2 V CMOS clock. It contains no logic. The input buffer (th_inbuf), the switch core (th_core) and the output followers (th_outbuf) are drawn, and every figure of the whole IP in this datasheet names the netlists it was simulated on. The figures from `make corners`, `make mc`, `make core` and `make model` of this release were simulated with the three drawn blocks extracted, th_bias and th_clkshift as schematics, and estimated wire loads on the nets between blocks.

## Ports

| port | direction | level |
|---|---|---|
| VCC | supply | 3.3 V (3.1 to 3.5 V) |
| VSS | supply | 0 V, substrate |
| VINP, VINN | analog input | 1.60 V common mode (±50 mV), 1 Vpp differential full scale |
| CLK, CLKB | clock input | complementary 1.2 V CMOS (1.08 to 1.32 V swing), 100 MS/s, 50 % duty |
| WDEN | static input | watchdog enable, tie to VCC; low disables the watchdog (test only) |
| VOUTP, VOUTN | analog output | common mode about 1.13 V at 3.3 V and 27 C, 1 Vpp differential full scale, gain +1.0 |

The input buffer presents the bases of its input pair, and you can drive it from a 50 ohm source per side. Each output drives the converter's sampling network, characterized as 150 ohm in series with 0.5 pF plus 50 fF of routing.

## Using the track-and-hold

The IP tracks while CLK is high and holds while CLK is low. A full-scale step is acquired to 0.5 mV within 3.7 ns of the rising CLK edge (3.66 ns at the slow corner), so the 5 ns track phase at 100 MS/s leaves margin. The testbenches read the held output 4.5 ns after the falling CLK edge, and the held samples lag the input by 0.15 to 0.26 ns (`make corners`). After a 1 us supply ramp, the reference settles within 0.17 us of the supply passing 95 % at the three corners (`signoff sim startup`), and within 0.28 us with slow transistors at 3.1 V and 125 C (`make crossings`), both with th_bias as a schematic. A faster supply ramp takes longer.

A held value cannot be kept indefinitely. The hold nodes droop by the output followers' base current, and a long enough hold would take the switch device Q5 past the 1.5 V rating of npn13G2. The clock shifter therefore holds a watchdog. When CLK stays low for longer than its firing time, it puts the switch back into track, and the next CLK high releases it, so the first hold after a restart is a normal one. The figures below come from `make corners` (extracted); the first sample is read with a full-scale input held at a fixed level.

| watchdog figure | tt | slow | fast |
|---|---|---|---|
| firing time from the falling CLK edge to SAMP at mid-swing (ns) | 11.8 | 13.6 | 10.3 |
| largest npn13G2 Vce from the hold edge, clock stopped in hold with a full-scale 47 MHz input (V) | 1.43 | 1.40 | 1.36 |
| first sample after a 40 ns stop, against the sample taken at the stop (mV) | -0.58 | -0.71 | -0.43 |

With fast transistors at -40 C and 3.5 V the firing time is shorter than at the fast corner, and a 50 MS/s clock at 50 % duty fails there, because the watchdog ends each 10 ns hold before CLK rises. Clock the IP at 100 MS/s. The sign-off holds the firing time to at least 7.5 ns, one and a half normal holds, at every corner. A clock driver that stops with both inputs low is also safe, because the clock shifter then selects track. WDEN enables the watchdog and must be tied to VCC in use. The feedthrough testbenches hold WDEN low, because their 42.6 ns hold would otherwise end in track, and a normal 5 ns hold never reaches the watchdog, so the switch they measure is the switch in use. The IP is characterized up to full scale. At twice full scale (the stress bench's over-range case) npn13G2 devices reach 1.74 V at the slow corner, so you should clamp the input ahead of the IP where such faults can occur.

The differential pedestal (hold step) is a fixed offset on each die, set mostly by device mismatch. It is not trimmed inside the IP, so you must remove it with the converter's own offset calibration.

## Feedthrough cancellation

In hold, each switch follower Q5 is off, and the input reaches its hold node through Q5's base-emitter capacitance, about 7,250 ppm of the input. Six strings of five diode-connected npn13G2 junctions (five of Nx=10 and a trim string of Nx=3) couple each hold node to the opposite side's node A, which carries the inverted signal, so the strings' current cancels Q5's. The strings are junctions of the same profile as Q5's, so their capacitance follows Q5's over process and temperature. Their cells' own metal puts about 4 fF on each string mid-node, which makes a string's coupling change faster than its junctions over process. A crossed metal strap of about 2.6 fF from each string top onto its hold carries a fixed part of the cancellation, so that the strings need fewer junctions and the remaining fixed parts cancel each other. The opposite A drives the string tops through R_X, a 0.5 by 49.6 um rsil resistor, so that the strings see the signal as late as Q5 sees it through its base resistor R_B.

The feedthrough bench reports the residual at 47 MHz in two parts, in ppm of the differential input: the in-phase part, positive when the held output follows the input (the strings cancel too little), and the quadrature part, positive when the held output leads the input (the strings' delay is too long). The parts are fitted against the input tone over the same window as the attenuation.

`make tracking` runs the whole IP's feedthrough bench at tt at -40, 27 and 125 C and at the slow and fast corners, once with the replica strings on the extracted core and once with one fixed cap_cmim a side (w = l = 2.36 um, nulled in phase at tt and 27 C) in their place on a patched copy of the schematic core (`doc/results/tracking.md`, `doc/plots/tracking.png`).

| condition | strings, extracted core (dB) | in-phase, quadrature (ppm) | fixed cap_cmim, schematic (dB) | in-phase, quadrature (ppm) |
|---|---|---|---|---|
| tt, -40 C | 82.7 | -12, -72 | 73.3 | -11, -217 |
| tt, 27 C | 89.8 | -14, -29 | 73.2 | -4, -219 |
| tt, 125 C | 77.5 | -76, +110 | 73.0 | -4, -225 |
| slow (3.1 V, -40 C) | 89.4 | -30, +16 | 64.8 | +545, -184 |
| fast (3.5 V, 125 C) | 95.1 | +17, +3 | 64.1 | -574, -239 |

The strings stay between 77.5 dB (tt, 125 C) and 95.1 dB (fast), with their in-phase part within -76 to +17 ppm. A fixed capacitor holds its null over temperature at tt, because Q5's reverse-biased junction moves little with temperature, but on this kit it drifts over the process corners with Q5's junction capacitance, and it keeps about 220 ppm of quadrature, which no delay corrects. At tt and 125 C the strings' quadrature rises to +110 ppm, because the strings' conduction there and the rsil R_X both rise with temperature, while the fast corner (also at 125 C) reads +3 ppm.

![feedthrough over temperature and process, strings and fixed capacitor](plots/tracking.png)

The `make tracking` runs above were made before the clock shifter gained its watchdog, which the feedthrough bench holds off, and before the buffers were drawn; they simulated the extracted core with the other blocks as schematics and were not rerun. On the three extracted blocks, `make corners` reads 90.3, 88.0 and 93.8 dB at tt, slow and fast, within 1.4 dB of the strings' figures in the table.

Under mismatch the in-phase part moves with the area draws of the Q5 units and the replica junctions, while the quadrature part stays small. `make mc` runs the whole IP's feedthrough bench over the same 30 fixed-seed samples as the pedestal at each corner (th_inbuf, th_core and th_outbuf extracted, `doc/results/mc.md`). Every sample gave a figure.

| corner | mean (dB) | sigma (dB) | worst (dB) | under 60 dB | under 65 dB | in-phase, mean ± sigma (ppm) | quadrature, mean ± sigma (ppm) |
|---|---|---|---|---|---|---|---|
| tt | 76.3 | 7.4 | 64.3 | 0 | 1 | +30 ± 260 | -46 ± 35 |
| slow | 77.3 | 9.8 | 62.9 | 0 | 1 | +28 ± 292 | +13 ± 24 |
| fast | 76.9 | 6.8 | 65.6 | 0 | 0 | +41 ± 228 | -37 ± 40 |

No sample lies under 60 dB at any corner, and the worst at each corner is the same draw (sample 29). The draws differ from those of the run before the buffers were drawn, which read a worst of 66.0, 65.0 and 67.6 dB with the schematic buffers, because the extracted th_inbuf comes before the core in the netlist and holds other instances than its schematic. On the core before the replica array was redrawn, the same bench read a worst of 63.5, 58.9 and 60.8 dB at tt, slow and fast.

![feedthrough over 30 mismatch samples a corner, extracted blocks](plots/feedthrough_mc.png)

A hold much longer than a clock period behaves differently. The replica strings conduct a little at 125 C, which is a small conductance from the opposite node A into each hold, so in a continuous hold the held output follows the integral of the input and the feedthrough falls at low frequency. The model's curve in the feedthrough plot shows that fall at the fast corner, and the whole IP's feedthrough bench run at 5 MHz with a 200 ns hold at the fast corner (`make model`, three extracted blocks) reads 58.9 dB, almost all of it in quadrature (+1,129 ppm against +31 ppm in phase). That rate moves the held output by at most 0.18 mV for each volt of input change over a 5 ns hold, inside the 1 mV droop limit, and the 200 ns of droop behind the 5 MHz figure raises the strings' conduction above its value at the start of a hold. A normal 5 ns hold at 100 MS/s is therefore not affected.

## Blocks

| block | function |
|---|---|
| th_bias | self-biased reference with start-up, current times rppd flat over temperature |
| th_clkshift | folds the 1.2 V clock to the SAMP and HOLD levels of the steering pairs, and returns the switch to track when a hold does not end |
| th_inbuf | degenerated npn pair with 150 ohm rppd loads (gain 1) (drawn) |
| th_core | switch followers Q5, steering pairs, 1 pF holds and replica strings (drawn) |
| th_outbuf | emitter followers on sg13_hv_nmos sinks (drawn) |

The whole IP draws 55.6 mW at 3.3 V and 27 C (`make corners`, extracted).

## Specification and results

Each figure is labelled by its source: "extracted" means the whole IP with the extracted netlists of th_inbuf, th_core and th_outbuf, th_bias and th_clkshift as schematics and estimated loads on the wires between blocks, "schematic" means schematic blocks alone, and "model" means the Python model fitted at the same corner. The runs are `make corners` (`doc/results/corners.md`), `make mc` (`doc/results/mc.md`), `make core` (`doc/results/core.md`), `make model` (`doc/results/model.md`) and `signoff sim signoff/shroudhold.toml` of the named bench at the three corners. Corners: tt (3.3 V, 27 C), slow (ss, wcs passives and HBTs, 3.1 V, -40 C), fast (ff, bcs passives and HBTs, 3.5 V, 125 C).

| row | limit | tt | slow | fast | worst | source, run | status |
|---|---|---|---|---|---|---|---|
| feedthrough at 47 MHz (dB) | at least 60 | 90.3 | 88.0 | 93.8 | 88.0 at slow | extracted, make corners | met |
| acquisition, 1 V step to 0.5 mV (ns) | at most 4 | 3.17 | 3.66 | 2.73 | 3.66 at slow | extracted, make corners | met |
| pedestal, mean ± 3 sigma (mV) | within ±2 | +0.02 ± 3.21 | -0.06 ± 2.90 | +0.03 ± 3.21 | +3.24 at fast | extracted, make mc (30 samples a corner) | missed |
| SFDR, 10.9375 MHz, 64 samples (dB) | at least 60 | 65.9 | 67.5 | 65.3 | 65.3 at fast | extracted, make corners | met |
| droop over 5 ns, -40 C / 125 C (mV) | at most 1 | 0.14 / 0.50 | 0.21 / 0.60 | 0.12 / 0.44 | 0.60 at slow, 125 C | extracted, make corners | met |
| npn13G2 Vce, 3.1 V / 3.5 V (V) | at most 1.5 | 1.18 / 1.19 | 1.22 / 1.25 | 1.13 / 1.13 | 1.25 at slow, 3.5 V | extracted, make corners | met |
| power (mW) | at most 70 at tt | 55.6 | 45.0 | 68.2 | 55.6 at tt | extracted, make corners | met |
| SNDR, 10.9375 MHz, 64 samples (dB) | at least 56 | 65.9 | 67.4 | 65.0 | 65.0 at fast | extracted, make corners | met |
| reference loop margin (dB) | at least 6 | 9.18 | 9.24 | 8.84 | 8.84 at fast | schematic, signoff sim bias_loop | met |
| reference start-up after a 1 us supply ramp, loaded by the landed fan-out (us) | at most 2 | 0.094 | 0.168 | 0.105 | 0.168 at slow | schematic, signoff sim startup | met |
| core alone, feedthrough at 47 MHz (dB) | at least 60 | 89.5 | 89.3 | 95.9 | 89.3 at slow | extracted core alone, make core | met |
| model against transistors, feedthrough (dB) | at most 3 | 0.49 | 1.22 | 2.09 | 2.09 at fast | model and extracted, make model | met |
| stretch: feedthrough at 47 MHz (dB) | at least 70 | 90.3 | 88.0 | 93.8 | 88.0 at slow | extracted, make corners | met |
| stretch: SFDR at 48.4375 MHz (dB) | at least 60 | 59.5 | 56.1 | 60.7 | 56.1 at slow | extracted, signoff sim record_nyquist | missed at tt and slow; a stretch row, which gates nothing (design notes, "Third harmonic near Nyquist after the buffer was drawn") |

The project adds rows of its own:

| row | limit | tt | slow | fast | source, run | status |
|---|---|---|---|---|---|---|
| gain of the held record (V/V) | 0.9 to 1.1 | 1.009 | 1.021 | 0.990 | extracted, make corners | met |
| reference current times rppd, spread from -40 to 125 C (%) | at most 10 | 0.08 | 0.56 | 0.56 | schematic, signoff sim bias | met |
| off Q5 and Q7 reverse bias in hold (V) | at least 0 | 0.18 | 0.16 | 0.08 | extracted, make corners | met |
| Vce after the clock driver stops with both inputs low (V) | at most 1.5 | 1.12 | 1.17 | 1.04 | extracted, make corners | met |
| Vce from the hold edge after the clock stops in hold (V) | at most 1.5 | 1.43 | 1.40 | 1.36 | extracted, make corners | met |
| watchdog firing time (ns) | at least 7.5 | 11.8 | 13.6 | 10.3 | extracted, make corners | met |
| rppd noise in .noise against 4kTR (ratio) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | extracted, signoff sim noise | met |
| model SFDR, 4096 samples at 10.96 MHz (dB) | at least 60 | 70.2 | 67.2 | 68.8 | model, make model | met |

Each drawn buffer's configuration holds one locked row on the block alone:

| row | limit | tt | slow | fast | source, run | status |
|---|---|---|---|---|---|---|
| th_inbuf alone, third harmonic at full scale (dBc) | at most -60 | -67.2 | -66.3 | -66.7 | extracted th_inbuf, th_bias as a schematic, signoff run signoff/th_inbuf.toml | met |
| th_outbuf alone, settling to 0.5 mV after a 1 V step at its inputs (ns) | at most 1 | 0.65 | 0.70 | 0.62 | extracted th_outbuf, th_bias as a schematic, signoff run signoff/th_outbuf.toml | met |

## Sampled noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the sampled noise is a `.noise` estimate. The noise bench holds the IP in track, integrates the differential noise at the hold nodes from 100 kHz to 100 GHz, and adds kT/C of the two 1 pF hold capacitors (91 uV rms differential at 27 C). Adding kT/C to the track-mode noise counts the switch's own share twice, so the estimate errs high.

| share, rms differential (uV) | tt | slow | fast |
|---|---|---|---|
| input buffer | 168 | 150 | 184 |
| R_B | 206 | 179 | 240 |
| switch (Q5, Q7, Q6, tails) | 115 | 108 | 127 |
| everything in track | 293 | 260 | 332 |
| kT/C | 91 | 76 | 110 |
| total (.noise estimate) | 307 | 271 | 350 |

The figures come from `signoff sim signoff/shroudhold.toml noise --corner tt,slow,fast` on the three extracted blocks. At the fast corner the estimate exceeds the design target of 300 uV by 50 uV (38 uV before the buffers were drawn). That target is the design's own and not a row of the specification.

## Long records from the model

A 64-sample record is as long as CI can simulate on transistors. The model takes the buffer's static transfer, the track bandwidth, the feedthrough and the sampled noise from block runs at each corner and computes records of 4096 samples. Its cycle counts are odd, so 10.96 and 48.41 MHz stand in for the transistor records' 10.9375 and 48.4375 MHz. SNDR includes the sampled noise of the `.noise` estimate above. The table below is from `make model`.

| input (MHz) | SFDR tt (dB) | SNDR tt (dB) | SFDR slow (dB) | SNDR slow (dB) | SFDR fast (dB) | SNDR fast (dB) |
|---|---|---|---|---|---|---|
| 1.54 | 71.1 | 61.1 | 67.7 | 61.6 | 69.7 | 59.8 |
| 10.96 | 70.2 | 61.0 | 67.2 | 61.5 | 68.8 | 59.7 |
| 24.44 | 70.2 | 61.0 | 67.3 | 61.5 | 68.8 | 59.7 |
| 36.65 | 70.4 | 61.0 | 67.5 | 61.6 | 69.0 | 59.7 |
| 48.41 | 70.8 | 61.1 | 67.8 | 61.6 | 69.4 | 59.7 |

The model's feedthrough against the transistors at 47 MHz (the model bench of `make model`; the model is fitted to block runs of the extracted blocks, and the transistors are the whole IP with the three blocks extracted):

| corner | model (dB) | transistors, extracted (dB) | difference (dB) |
|---|---|---|---|
| tt | 89.85 | 90.34 | 0.49 |
| slow | 89.26 | 88.04 | 1.22 |
| fast | 95.92 | 93.82 | 2.09 |

The difference was 0.24 to 0.72 dB before the buffers were drawn. The model's figure moved by less than 0.1 dB at each corner while the transistors' moved by up to 1.4 dB, so the model misses part of what the extracted buffers add to the feedthrough; the row's 3 dB bound is still met.

The model also predicts a pedestal sigma of 0.83, 0.84 and 1.07 mV at tt, slow and fast from the junction charge of the Q5 and Q7 units alone, against 0.97 to 1.07 mV over the mismatch samples, and a droop of 0.22 to 0.28 mV at the corner's own temperature.

The plots in this section and under the transistor waveforms are drawn by `make datasheet` from the runs of `make corners`, `make mc` and `make model` named above.

![feedthrough against frequency, model with transistor points](plots/feedthrough.png)

![long-record SFDR and SNDR against input frequency, model](plots/model_sweep.png)

![spectrum of the model's 4096-sample record at tt](plots/model_spectrum.png)

The model's feedthrough agrees with the transistors within 2.09 dB at every corner. At a null near 30 ppm of Q5's coupling the small-signal couplings alone miss the junctions' change over the 1 Vpp swing, so the model adds a full-scale block run of the core at the tone (design notes). Its SFDR reads higher than the 64-sample transistor records (70.2 against 65.9 dB at tt, and 70.8 against 59.5 dB near Nyquist) because it leaves out the dynamic and thermal distortion of the input buffer, the switch and the output followers, so treat the model's SFDR as an upper bound. Its SNDR is set by the sampled noise, which the transistor records do not contain.

## Transistor waveforms

![spectrum of the 64-sample record, extracted blocks](plots/record_spectrum.png)

![acquisition of a full-scale step, extracted blocks](plots/acquisition.png)

![pedestal over 30 mismatch samples a corner, extracted blocks](plots/pedestal.png)

## Layout

Three blocks are drawn, each by one short script from the kit's PCells (`make layout`), and each is signed off on its own by `signoff run` of its configuration: zero DRC errors, an LVS match and a capacitance-only extraction. th_bias and th_clkshift are not drawn yet, and the wires between the blocks are estimated loads in the top netlist.

| block | script | size (um) | area (um2) | LVS | wiring capacitance of the extraction |
|---|---|---|---|---|---|
| th_inbuf | `layout/th_inbuf.py` | 262.0 by 431.5 | 113,053 | 33 devices, 9 ports | 3392 fF |
| th_core | `layout/th_core.py` | 145.6 by 272.1 | 39,615 | 82 devices, 9 ports | 1236 fF |
| th_outbuf | `layout/th_outbuf.py` | 159.3 by 68.4 | 10,887 | 22 devices, 7 ports | 520 fF |

**th_core.** The Q5 and Q7 units of both sides stand interleaved in one common-centroid row with end dummies, the replica strings of both sides form one symmetric array with each string's five cells abutted, R_X and the crossed strap of each side stand in the gap between the array and that side's hold riser, and the two hold capacitors stand side by side. The straps of a string add at most 0.31 fF to a mid-node beyond the 1.4 to 4.1 fF of its two cells' own metal (`make core`).

![th_core layout](th_core_layout.png)

**th_inbuf.** The ten Nx=10 units a side of the input pair stand in one common-centroid row with a dummy at each end and the two clamp diodes beyond them. The load and degeneration rppd bodies form one row of equal 5 um units, the loads of both sides common-centroid about the degeneration, with a dummy body at each end. The tails, cascodes and offset sources stand in common-centroid rows beside them, the sources in one n-well. Its MOS devices are a few wide fingers, because the extraction writes each finger as its own device and the whole IP's benches simulate the extracted block (design notes). Its own bench, with th_bias as a schematic, reads a third harmonic of -67.2, -66.3 and -66.7 dBc at tt, slow and fast against at most -60 dBc.

![th_inbuf layout](th_inbuf_layout.png)

**th_outbuf.** The eight Nx=8 follower units of each side alternate P N N P in one row with a dummy at each end, so that neither side's heating gathers in one place, and the rows of the two sides' sinks beside them alternate P N N P as well. The two outputs run along the row on 6.6 um Metal3 tracks over the emitters, and four Metal4 risers a side carry them over the sinks, one of each side 4 um wide out to the block's edge towards the converter. Its own bench steps each input by 0.5 V at the hold nodes into the converter's sampling network and reads a settling time to 0.5 mV of 0.65, 0.70 and 0.62 ns at tt, slow and fast against at most 1 ns.

![th_outbuf layout](th_outbuf_layout.png)

Each script prints the largest distance from an N+ area to a substrate tie in two forms, because the npn13G2 PCell's P+ ring around each device carries no contact of its own: to a contacted tie that the script paints, 58.24, 13.01 and 14.27 um in th_core, th_inbuf and th_outbuf, and to any P+ area, those rings included, 5.80, 2.26 and 3.66 um (`make layout`). signoff's DRC, whose deck holds the kit's latch-up rule LU.b, passes all three. These figures gate nothing.

## What is not met

The pedestal misses its limit. Mean plus 3 sigma reaches +3.24 mV against ±2 mV, with a sigma of 0.97 to 1.07 mV over 30 mismatch samples a corner (`make mc`, three extracted blocks). The run before the buffers were drawn read -4.44 mV with a sigma of 1.22 to 1.39 mV on the same core; only the draws differ, because the extracted th_inbuf comes before the core in the netlist and holds other instances than its schematic. The kit draws every npn13G2 instance's emitter area with a 10 % sigma, and each of the four Q5 units a side moves the pedestal by 0.33 mV for 10 % of its area (`make pedestal-budget`, schematic core). The four units that acquisition needs set a floor of 0.93 mV of sigma before anything else. On each die the pedestal is a fixed offset, so the converter's offset calibration can remove it, but the row judges it before trim.

The stretch row for the SFDR at 48.4375 MHz, which gates nothing, is missed at tt and slow: 59.5 and 56.1 dB against 60 dB (60.7 dB at fast), where the schematic buffers read 61.9, 60.9 and 60.9 dB. The largest spur is the third harmonic of the input buffer, whose wide MOS fingers, drawn so that the extracted block stays small, cost about 5 dB at slow near Nyquist (design notes). Expect about 56 dB of SFDR near Nyquist at the cold, slow end of the range.
