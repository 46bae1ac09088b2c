# shroudhold

shroudhold is a fully differential bipolar track-and-hold on IHP SG13G2 for a 10-bit, 100 MS/s converter. It follows the current-steered emitter-follower switch of Vorenkamp and Verdaasdonk. Hold-mode feedthrough through the switch's base-emitter capacitance is cancelled by replica npn13G2 junctions that couple each hold node to the opposite side's switch drive, so the cancelling capacitance tracks the switch over process, bias and temperature. The circuit is hand-written SPICE in `cells/`. The switch core th_core is drawn in Magic by one script, and every whole-IP bench simulates its extracted netlist with the other four blocks as schematics. A Python model fitted to block runs at each corner carries the design to long records. Every figure below says whether it comes from ngspice on the kit's transistor models or from the model. The datasheet, written as a user guide, is `doc/datasheet.md`.

## Block diagram

```
              VCC 3.1 to 3.5 V
  VINP --+  +------------+  AP  +-------------------------------+  HP  +------------+
         +->| th_inbuf   |----->| th_core (drawn)               |----->| th_outbuf  |--> VOUTP
  VINN --+  | degenerated|  AN  | Q5 followers, Q6/Q7 steering  |  HN  | emitter    |--> VOUTN
            | pair, 150R |----->| 1 pF cap_cmim holds           |----->| followers  |
            +------------+      | replica strings AN->HP,       |      +------------+
                 ^   ^          |   AP->HN (5 junctions each)   |            ^
                 |   |          +-------------------------------+            |
                 |   |                  ^ SAMP      ^ HOLD                   |
  CLK, CLKB -----|---|-------->+----------------------+                      |
  1.2 V CMOS     |   |         | th_clkshift          |                      |
                 |   |         +----------------------+                      |
                 +---+------------ NB, PB, VCAS ------------------------------+
                     +-----------+
                     | th_bias   |  self-biased reference with start-up
                     +-----------+
```

Each hold node is coupled to the opposite side's node A through eight strings of five npn13G2 junctions (seven of Nx=10 and one trim string of Nx=5), each with its collector on its base. Node A carries the same signal as Q5's base in hold without its hold step, so the strings cancel Q5's base-emitter coupling without adding to the pedestal.

## Results

The figures come from `make corners`, `make mc` and `make model` on the circuit of this commit, recorded in `doc/results/`, and from `signoff sim signoff/shroudhold.toml BENCH --corner tt,slow,fast` for the other benches. The whole IP runs with the extracted th_core and the other blocks as schematics with estimated wire loads ("extracted" below). The pedestal comes from 30 fixed-seed mismatch samples at each corner, all of which ran. CI's `signoff run` repeats the tt run and gives the same samples, with its table in `build/signoff/shroudhold/spec/table.md`. The core's own row comes from `signoff run signoff/th_core.toml`, which simulates the extracted core alone. Corners: tt (3.3 V, 27 C), slow (ss, wcs passives and HBTs, 3.1 V, -40 C), fast (ff, bcs, 3.5 V, 125 C).

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| feedthrough, 47 MHz (dB) | at least 60 | 71.5 | 64.9 | 66.6 | extracted core | met |
| acquisition, 1 V to 0.5 mV (ns) | at most 4 | 3.08 | 3.58 | 2.64 | extracted core | met |
| pedestal, mean and sigma (mV) | mean ± 3 sigma within ±2 | -0.19, 1.15 | -0.21, 1.07 | -0.16, 1.16 | extracted core | missed (mean minus 3 sigma -3.65 mV at tt), open with three attempts |
| SFDR, 10.9375 MHz (dB) | at least 60 | 66.3 | 72.0 | 63.7 | extracted core | met |
| droop, 5 ns (mV), -40 C / 125 C | at most 1 | 0.12 / 0.71 | 0.22 / 0.86 | 0.08 / 0.55 | extracted core | met |
| npn13G2 Vce, 3.1 V / 3.5 V (V) | at most 1.5 | 1.19 / 1.23 | 1.24 / 1.29 | 1.12 / 1.13 | extracted core | met |
| power (mW) | at most 70 at tt | 55.4 | 46.3 | 65.8 | extracted core | met |
| SNDR of the record (dB) | at least 56 | 66.2 | 71.8 | 63.6 | extracted core | met (sampling_tt, sampling) |
| reference loop margin (dB) | at least 6 | 9.18 | 9.24 | 8.84 | schematic | met |
| reference start-up (us) | at most 2 | 0.083 | 0.084 | 0.090 | schematic | met |
| core alone, feedthrough (dB) | at least 60 | 84.8 | 65.9 | 65.6 | extracted core | met |
| model feedthrough error (dB) | at most 3 | 0.85 | 0.46 | 0.85 | model against extracted | met |
| stretch: feedthrough (dB) | at least 70 | 71.5 | 64.9 | 66.6 | extracted core | missed at slow and fast |
| stretch: SFDR at 48.4375 MHz (dB) | at least 60 | 62.1 | 60.9 | 60.9 | extracted core | met |

The project adds rows of its own:

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain of the record (V/V) | 0.9 to 1.1 | 1.012 | 1.029 | 0.989 | met |
| reference I·rppd spread, -40 to 125 C (%) | at most 10 | 0.08 | 0.56 | 0.56 | met |
| off Q5 and Q7 reverse bias in hold (V) | at least 0 | 0.18 | 0.16 | 0.09 | met |
| Vce after the clock stops with both inputs low (V) | at most 1.5 | 1.16 | 1.20 | 1.08 | met |
| Vce after the clock stops in hold (V) | at most 1.5 | 1.92 | 1.97 | 1.70 | missed after three attempts, the clock must not rest in hold |
| rppd noise in .noise against 4kTR | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | met |
| model SFDR, 4096 samples at 10.96 MHz (dB) | at least 60 | 70.9 | 70.2 | 66.8 | met (model) |

The drawn core measures 167.5 by 265.7 um (44,501 um2). signoff's DRC finds no error, its LVS matches all 100 devices and 9 ports, and extraction adds 1358 fF of wiring capacitance. The layout script's own geometry puts every N+ area within 5.8 um of a substrate tie (the kit allows 20 um).

![th_core layout, drawn by layout/th_core.py](doc/th_core_layout.png)

Two rows are not met, and both stand open in `signoff/pending` after three recorded attempts with their best figures. The pedestal is out of reach in this switch under the kit's mismatch model, which draws every npn13G2 instance's area with a 10 % sigma. Each Nx=1 unit of Q5 moves the pedestal by 0.33 mV for 10 % of its area (`make pedestal-budget`, schematic core), and the four units a side that acquisition needs set a floor of 0.93 mV of sigma. A clock stopped in hold lets the hold nodes droop until Q5 stands off up to 1.97 V, and a clamp would have to act within 30 mV of the lowest normal hold level, so the datasheet requires a clock that never rests in hold. The design notes give the budgets and the attempts. The record bench also prints the held output's delay (0.25 ns at tt). The stress bench prints the twice-full-scale case as figures of its own: the largest npn13G2 Vce reaches 1.73 V at the slow corner, and at the fast corner the off switch junctions come 16 mV forward.

The Python model (`shroudhold/model.py`) is fitted by the `model` bench to block runs of th_inbuf, th_core and th_outbuf at the corner it is called for, and the same bench runs the whole IP's feedthrough on transistors beside it. Its feedthrough agrees with the extracted transistors within 0.85 dB at every corner. Over records of 4096 samples it gives an SFDR of 66.8 to 71.8 dB and an SNDR of 59.7 to 62.6 dB from 1.5 to 48.4 MHz, where the SNDR includes the sampled noise. Those are model figures, and the model leaves out the switch's dynamic distortion, so its SFDR is an upper bound. The sampled noise is a `.noise` estimate (the `noise` bench): 295, 261 and 338 uV rms differential at tt, slow and fast, of which kT/C is 91, 76 and 110 uV.

The single-block runs at five crossings of the ranges (slow transistors cold at 3.5 V and hot at 3.1 V, fast transistors hot at 3.1 V, and fast or slow passives against the other transistors at 27 C and 3.3 V) met every figure, with the extracted core. `make crossings` records them in `doc/crossings.md`.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the check named beside it must fail on that copy. Those on the drawn core rebuild it with `make layout`.

| fault | configuration | caught by |
|---|---|---|
| Q5 collectors on VCC, the textbook follower, in the cell, the drawn core and the probes | whole IP | `vce` row (1.63 to 1.74 V against 1.5 V, extracted core, from `signoff sim signoff/shroudhold.toml stress --corner tt,slow,fast` on a patched copy) |
| delta-Vbe resistor of the reference drawn at the wrong length | whole IP | `bias_flat` row |
| input buffer's degeneration drawn at the load's width | whole IP | `model_sfdr` row, through the model's th_inbuf run |
| replica strings tapped onto their own side's A | drawn core | LVS |
| top tracks paired by side, with no shield between A and its own hold track | drawn core | `core_feedthrough` row (40.9 to 43.5 dB, extracted core, from `signoff sim signoff/th_core.toml core_feedthrough --corner tt,slow,fast` on a patched copy); DRC and LVS pass |

## Set-up and use

Two commands do all the work on a fresh machine:

```
make tt      # the whole track-and-hold at typical: full-scale step and the 64-sample record
make test    # unit tests, the drawn core, then signoff run on every configuration in signoff/
```

The other targets run the longer sweeps. Each writes its rows, missed ones and failed runs included, into `doc/results/`.

| target | what it runs |
|---|---|
| `make corners` | the step, the record, feedthrough, droop and stress at tt, slow and fast (`doc/results/corners.md`) |
| `make mc` | the pedestal over 30 fixed-seed mismatch samples at each corner (`doc/results/mc.md`) |
| `make core` | draws the core, runs its own configuration (DRC, LVS, extraction and the core-alone feedthrough) and reruns feedthrough, acquisition and droop on the extracted core (`doc/results/core.md`) |
| `make pedestal-budget` | each device group's share of the pedestal sigma at tt, printed beside the last `make mc` sigma |
| `make model` | the model bench at each corner and the model's table (`doc/results/model.md`) |
| `make datasheet` | the plots in `doc/plots/` from the runs of `make corners`, `make mc` and `make model`, running whichever is missing |
| `make layout` | draws the core into `build/core/th_core.gds` and its picture |
| `make blocks` | single-block benches at the corners |
| `make crossings` | single-block benches at five crossings of the ranges, outside CI (`doc/crossings.md`) |

CI runs `.ci/run`, which installs what it uses and calls `make test`. A whole `.ci/run` on a clean clone with an empty HOME took 1677 s in `make test` on 8 cores, inside its 30-minute aim: 1156 s in the specification check of `signoff run` on the whole IP, 309 s in its three planted faults, and 68 s and 85 s in the core's own specification check and faults.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and corners |
| signoff | the project's sign-off. It runs the benches at each corner and judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| Python 3.11 with numpy, matplotlib and pytest | the measurement package `shroudhold` (post scripts of the benches), the model, the datasheet plots and their tests |
| Magic 8.3 | draws the switch core from the script's placement and wiring |
| KLayout Python module | builds the kit's device PCells for the layout script and draws its picture |
| GNU make | the targets above |

signoff runs the kit's KLayout DRC deck, Magic's extraction and netgen's LVS itself. The measurement package and the model use numpy, and the datasheet plots use matplotlib. The model's fits are least-squares polynomials, so scipy is not needed.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block |
| `top/shroudhold.spice` | the top cell and its estimated wire loads `Cw_*` |
| `benches/` | ngspice decks; `circuit.inc` holds the supply, sources and the converter's sampling network, and `harness.inc` adds the pseudo-transient operating point of the transient benches |
| `shroudhold/` | measurement code run by the benches' post scripts, the noise post (`noise.py`), the model (`model.py`), its block runs and fits (`blocks.py`) and its bench (`modelbench.py`) |
| `layout/th_core.py` | the script that draws the switch core |
| `tests/` | pytest tests of the measurement code, the model, the scripts and the probe generator, `tests/cases/` their inputs, `tests/faults/` the planted faults |
| `signoff/` | the configurations of the whole IP and of the drawn core, their locked limits and the open items; `signoff/crossings/` the crossings, outside CI |
| `scripts/nodesets.py` | writes `benches/nodeset.inc` from the operating point of the `operating_point` bench |
| `scripts/probes.py` | writes `benches/probes.inc`, a collector-emitter probe for every bipolar instance of the cells |
| `scripts/record.py` | writes a sweep's rows into `doc/results/` |
| `scripts/datasheet.py` | draws the datasheet's plots into `doc/plots/` |
| `doc/` | the datasheet, design notes, the design review record, the recorded sweeps (`results/`) and the plots (`plots/`) |
