# shroudhold datasheet

shroudhold is a fully differential bipolar track-and-hold for a 10-bit, 100 MS/s converter on IHP SG13G2. It samples a 1 Vpp differential input on two 1 pF cap_cmim hold capacitors through emitter-follower switches steered by current, and it drives the converter's sampling network through emitter followers. In hold, the input leaks through each switch's base-emitter capacitance. Replica npn13G2 junctions couple each hold node to the opposite side's buffer output and cancel that leakage, and because they are junctions of the same kind, the cancellation tracks the switch over process, bias and temperature. Hold-mode feedthrough stays at least 64.9 dB down at every corner.

The IP runs from one 3.1 to 3.5 V supply over -40 to 125 C and takes the converter's 1.2 V CMOS clock. It contains no logic. The switch core (th_core) is drawn, and every figure of the whole IP in this datasheet was simulated with the core's extracted netlist and the other four blocks as schematics with estimated wire loads.

## Ports

| port | direction | level |
|---|---|---|
| VCC | supply | 3.3 V (3.1 to 3.5 V) |
| VSS | supply | 0 V, substrate |
| VINP, VINN | analog input | 1.60 V common mode (±50 mV), 1 Vpp differential full scale |
| CLK, CLKB | clock input | complementary 1.2 V CMOS (1.08 to 1.32 V swing), 100 MS/s, 50 % duty |
| VOUTP, VOUTN | analog output | common mode about 1.13 V at 3.3 V and 27 C, 1 Vpp differential full scale, gain +1.0 |

The input buffer presents the bases of its input pair, and you can drive it from a 50 ohm source per side. Each output drives the converter's sampling network, characterized as 150 ohm in series with 0.5 pF plus 50 fF of routing.

## Using the track-and-hold

The IP tracks while CLK is high and holds while CLK is low. A full-scale step is acquired to 0.5 mV within 3.6 ns of the rising CLK edge, so the 5 ns track phase at 100 MS/s leaves margin. The testbenches read the held output 4.5 ns after the falling CLK edge, and the held samples lag the input by 0.19 to 0.31 ns. The reference starts by itself within 0.1 us after the supply is up.

You must not stop the clock with CLK low and CLKB high. A held value cannot be kept indefinitely, and once the hold node has drooped the switch device Q5 stands off up to 1.97 V, above the 1.5 V rating of npn13G2. A clock driver that stops with both inputs low is safe, because the clock shifter then selects track. The IP is characterized up to full scale. At twice full scale (the stress bench's over-range case) npn13G2 devices reach 1.73 V at the slow corner, so you should clamp the input ahead of the IP where such faults can occur.

The differential pedestal (hold step) is a fixed offset on each die, set mostly by device mismatch. It is not trimmed inside the IP, so you must remove it with the converter's own offset calibration.

## Blocks

| block | function |
|---|---|
| th_bias | self-biased reference with start-up, current times rppd flat over temperature |
| th_clkshift | folds the 1.2 V clock to the SAMP and HOLD levels of the steering pairs |
| th_inbuf | degenerated npn pair with 150 ohm rppd loads (gain 1) |
| th_core | switch followers Q5, steering pairs, 1 pF holds and replica strings (drawn) |
| th_outbuf | emitter followers on sg13_hv_nmos sinks |

The whole IP draws 55.4 mW at 3.3 V and 27 C.

## Specification and results

Each figure is labelled by its source: "extracted" means the whole IP with th_core's extracted netlist and the other blocks as schematics, "schematic" means schematic blocks alone, and "model" means the Python model fitted at the same corner. The runs are `make corners` (`doc/results/corners.md`), `make mc` (`doc/results/mc.md`), `make model` (`doc/results/model.md`) and `signoff run`. Corners: tt (3.3 V, 27 C), slow (ss, wcs passives and HBTs, 3.1 V, -40 C), fast (ff, bcs passives and HBTs, 3.5 V, 125 C).

| row | limit | tt | slow | fast | worst | source, run | status |
|---|---|---|---|---|---|---|---|
| feedthrough at 47 MHz (dB) | at least 60 | 71.5 | 64.9 | 66.6 | 64.9 at slow | extracted, make corners | met |
| acquisition, 1 V step to 0.5 mV (ns) | at most 4 | 3.08 | 3.58 | 2.64 | 3.58 at slow | extracted, make corners | met |
| pedestal, mean ± 3 sigma (mV) | within ±2 | -0.19 ± 3.46 | -0.21 ± 3.22 | -0.16 ± 3.49 | -3.65 at tt | extracted, make mc (30 samples a corner) | missed |
| SFDR, 10.9375 MHz, 64 samples (dB) | at least 60 | 66.3 | 72.0 | 63.7 | 63.7 at fast | extracted, make corners | met |
| droop over 5 ns, -40 C / 125 C (mV) | at most 1 | 0.12 / 0.71 | 0.22 / 0.86 | 0.08 / 0.55 | 0.86 at slow, 125 C | extracted, make corners | met |
| npn13G2 Vce, 3.1 V / 3.5 V (V) | at most 1.5 | 1.19 / 1.23 | 1.24 / 1.29 | 1.12 / 1.13 | 1.29 at slow, 3.5 V | extracted, make corners | met |
| power (mW) | at most 70 at tt | 55.4 | 46.3 | 65.8 | 55.4 at tt | extracted, make corners | met |
| SNDR, 10.9375 MHz, 64 samples (dB) | at least 56 | 66.2 | 71.8 | 63.6 | 63.6 at fast | extracted, make corners | met |
| reference loop margin (dB) | at least 6 | 9.18 | 9.24 | 8.84 | 8.84 at fast | schematic, signoff run | met |
| reference start-up (us) | at most 2 | 0.083 | 0.084 | 0.090 | 0.090 at fast | schematic, signoff run | met |
| core alone, feedthrough at 47 MHz (dB) | at least 60 | 84.8 | 65.9 | 65.6 | 65.6 at fast | extracted core alone, signoff run of th_core | met |
| model against transistors, feedthrough (dB) | at most 3 | 0.85 | 0.46 | 0.85 | 0.85 at tt | model and extracted, make model | met |
| stretch: feedthrough at 47 MHz (dB) | at least 70 | 71.5 | 64.9 | 66.6 | 64.9 at slow | extracted, make corners | missed at slow and fast |
| stretch: SFDR at 48.4375 MHz (dB) | at least 60 | 62.1 | 60.9 | 60.9 | 60.9 | extracted, signoff run | met |

The project adds rows of its own:

| row | limit | tt | slow | fast | source, run | status |
|---|---|---|---|---|---|---|
| gain of the held record (V/V) | 0.9 to 1.1 | 1.012 | 1.029 | 0.989 | extracted, make corners | met |
| reference current times rppd, spread from -40 to 125 C (%) | at most 10 | 0.08 | 0.56 | 0.56 | schematic, signoff run | met |
| off Q5 and Q7 reverse bias in hold (V) | at least 0 | 0.18 | 0.16 | 0.09 | extracted, make corners | met |
| Vce after the clock driver stops with both inputs low (V) | at most 1.5 | 1.16 | 1.20 | 1.08 | extracted, signoff run | met |
| Vce after the clock stops in hold (V) | at most 1.5 | 1.92 | 1.97 | 1.70 | extracted, signoff run | missed |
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

A 64-sample record is as long as CI can simulate on transistors. The model takes the buffer's static transfer, the track bandwidth, the feedthrough and the sampled noise from block runs at each corner and computes records of 4096 samples. Its cycle counts are odd, so 10.96 and 48.41 MHz stand in for the transistor records' 10.9375 and 48.4375 MHz. SNDR includes the sampled noise of the `.noise` estimate above.

| input (MHz) | SFDR tt (dB) | SNDR tt (dB) | SFDR slow (dB) | SNDR slow (dB) | SFDR fast (dB) | SNDR fast (dB) |
|---|---|---|---|---|---|---|
| 1.54 | 71.8 | 61.6 | 70.9 | 62.6 | 67.5 | 59.8 |
| 10.96 | 70.9 | 61.5 | 70.2 | 62.5 | 66.8 | 59.7 |
| 24.44 | 70.9 | 61.5 | 70.2 | 62.5 | 66.8 | 59.7 |
| 36.65 | 71.1 | 61.5 | 70.4 | 62.5 | 67.0 | 59.7 |
| 48.41 | 71.5 | 61.5 | 70.8 | 62.6 | 67.3 | 59.8 |

The model's feedthrough against the transistors at 47 MHz:

| corner | model (dB) | transistors, extracted (dB) | difference (dB) |
|---|---|---|---|
| tt | 70.65 | 71.50 | 0.85 |
| slow | 65.41 | 64.95 | 0.46 |
| fast | 65.76 | 66.61 | 0.85 |

The model also predicts a pedestal sigma of 0.84, 0.84 and 1.08 mV at tt, slow and fast from the junction charge of the Q5 and Q7 units alone, against 1.07 to 1.16 mV over the mismatch samples, and a droop of 0.23 to 0.31 mV at the corner's own temperature.

![feedthrough against frequency, model with transistor points](plots/feedthrough.png)

![long-record SFDR and SNDR against input frequency, model](plots/model_sweep.png)

![spectrum of the model's 4096-sample record at tt](plots/model_spectrum.png)

The model's feedthrough agrees with the transistors within 0.85 dB at every corner. Its SFDR reads higher than the 64-sample transistor records (70.9 against 66.3 dB at tt, and 71.5 against 62.1 dB near Nyquist) because it leaves out the dynamic and thermal distortion of the switch and the output followers, so treat the model's SFDR as an upper bound. Its SNDR is set by the sampled noise, which the transistor records do not contain.

## Transistor waveforms

![spectrum of the 64-sample record, extracted core](plots/record_spectrum.png)

![acquisition of a full-scale step, extracted core](plots/acquisition.png)

![pedestal over 30 mismatch samples a corner, extracted core](plots/pedestal.png)

## Layout

The switch core th_core is drawn by `layout/th_core.py` and measures 167.5 by 265.7 um (44,501 um2). The Q5 and Q7 units of both sides stand interleaved in one common-centroid row with end dummies, the replica strings of both sides form one symmetric array, and the two hold capacitors stand side by side. signoff's DRC finds no error, its LVS matches 100 devices and 9 ports, and extraction adds 1358 fF of wiring capacitance. Every N+ area lies within 5.8 um of a substrate tie (the kit's LU.b allows 20 um). The other four blocks are not drawn yet.

![th_core layout](th_core_layout.png)

## What is not met

The pedestal misses its limit. Mean minus 3 sigma reaches -3.65 mV against ±2 mV, with a sigma of 1.07 to 1.16 mV over 30 mismatch samples. The kit draws every npn13G2 instance's emitter area with a 10 % sigma, and each of the four Q5 units a side moves the pedestal by 0.33 mV for 10 % of its area (`make pedestal-budget`, schematic core). The four units that acquisition needs set a floor of 0.93 mV of sigma before anything else. On each die the pedestal is a fixed offset, so the converter's offset calibration can remove it, but the row judges it before trim.

The clock must not rest in hold. A clock stopped in hold puts up to 1.97 V across Q5 (slow corner) once the hold node droops. A pull-up current on the hold nodes moved the stress onto Q5's base-emitter junction (1.72 V reverse) and saturated the output followers, and a clamp under the hold nodes can only act within 30 mV of the lowest normal hold level at 3.1 V and -40 C. The restriction therefore stands as a rule of use.

The stretch feedthrough of 70 dB is met at tt only (64.9 dB at slow and 66.6 dB at fast). The slow corner wants less replica capacitance and the fast corner more.
