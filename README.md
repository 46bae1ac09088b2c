# shroudhold

shroudhold is a fully differential bipolar track-and-hold on IHP SG13G2 for a 10-bit, 100 MS/s converter. It follows the current-steered emitter-follower switch of Vorenkamp and Verdaasdonk. Hold-mode feedthrough through the switch's base-emitter capacitance is cancelled by replica npn13G2 junctions that couple each hold node to the opposite side's switch drive, so the cancelling capacitance tracks the switch over process, bias and temperature. The circuit is hand-written SPICE in `cells/`. The input buffer th_inbuf, the switch core th_core and the output followers th_outbuf are drawn in Magic, each by one short script, and every whole-IP bench simulates the three extracted netlists with th_bias and th_clkshift as schematics. The wire loads `Cw_*` of the nets between blocks stay in `top/shroudhold.spice` as estimates until the top is drawn. A Python model fitted to block runs at each corner carries the design to long records. Every figure below says whether it comes from ngspice on the kit's transistor models or from the model. The datasheet, written as a user guide, is `doc/datasheet.md`.

## Block diagram

```
              VCC 3.1 to 3.5 V
  VINP --+  +------------+  AP  +-------------------------------+  HP  +------------+
         +->| th_inbuf   |----->| th_core (drawn)               |----->| th_outbuf  |--> VOUTP
  VINN --+  | degenerated|  AN  | Q5 followers, Q6/Q7 steering  |  HN  | emitter    |--> VOUTN
            | pair, 150R |----->| 1 pF cap_cmim holds           |----->| followers  |
            | (drawn)    |      | replica strings AN->R_X->HP,  |      | (drawn)    |
            +------------+      |   AP->R_X->HN, crossed straps |      +------------+
                 ^   ^          +-------------------------------+            ^
                 |   |                  ^ SAMP      ^ HOLD                   |
  CLK, CLKB -----|---|-------->+----------------------+                      |
  1.2 V CMOS     |   |         | th_clkshift          |                      |
  WDEN ----------|---|-------->| level shift,         |                      |
  (tie to VCC)   |   |         | hold watchdog        |                      |
                 |   |         +----------------------+                      |
                 +---+------------ NB, PB, VCAS ------------------------------+
                     +-----------+
                     | th_bias   |  self-biased reference with start-up
                     +-----------+
```

Each hold node is coupled to the opposite side's node A through six strings of five npn13G2 junctions (five of Nx=10 and one trim string of Nx=3), each with its collector on its base. Node A carries the same signal as Q5's base in hold without its hold step, so the strings cancel Q5's base-emitter coupling without adding to the pedestal. The strings' tops hang from the opposite A through R_X, an rsil resistor that delays them as R_B delays Q5's base, and a crossed metal strap of about 2.6 fF from each string top onto its hold carries the fixed part of the cancellation, so that fixed wiring cancels fixed wiring and the junctions cancel the junctions. The design notes give the reasons and the attempts.

## Results

The figures come from runs of the circuit of this commit: feedthrough, acquisition, the record, power, droop, Vce, the stopped clock and the watchdog from `make corners` (`doc/results/corners.md`), the pedestal and the feedthrough under mismatch from `make mc` (30 fixed-seed samples at each corner, all of which ran, `doc/results/mc.md`), the core alone and the replica mid-nodes from `make core` (`doc/results/core.md`), the model from `make model` (`doc/results/model.md`), and the reference, the start-up, the record near Nyquist and the noise from `signoff sim signoff/shroudhold.toml` of those benches at the three corners. Every whole-IP figure was simulated with th_inbuf, th_core and th_outbuf extracted from their layouts and th_bias and th_clkshift as schematics, with the estimated wire loads `Cw_*` of the nets between blocks ("extracted" below). Corners: tt (3.3 V, 27 C), slow (ss, wcs passives and HBTs, 3.1 V, -40 C), fast (ff, bcs, 3.5 V, 125 C).

| row | limit | tt | slow | fast | netlist, run | status |
|---|---|---|---|---|---|---|
| feedthrough, 47 MHz (dB) | at least 60 | 90.3 | 88.0 | 93.8 | extracted, make corners | met |
| acquisition, 1 V to 0.5 mV (ns) | at most 4 | 3.17 | 3.66 | 2.73 | extracted, make corners | met |
| pedestal, mean and sigma (mV) | mean ± 3 sigma within ±2 | +0.02, 1.07 | -0.06, 0.97 | +0.03, 1.07 | extracted, make mc | missed (mean plus 3 sigma +3.24 mV at fast), open with three attempts |
| SFDR, 10.9375 MHz (dB) | at least 60 | 65.9 | 67.5 | 65.3 | extracted, make corners | met |
| droop, 5 ns (mV), -40 C / 125 C | at most 1 | 0.14 / 0.50 | 0.21 / 0.60 | 0.12 / 0.44 | extracted, make corners | met |
| npn13G2 Vce, 3.1 V / 3.5 V (V) | at most 1.5 | 1.18 / 1.19 | 1.22 / 1.25 | 1.13 / 1.13 | extracted, make corners | met |
| power (mW) | at most 70 at tt | 55.6 | 45.0 | 68.2 | extracted, make corners | met |
| SNDR of the record (dB) | at least 56 | 65.9 | 67.4 | 65.0 | extracted, make corners | met (sampling_tt, sampling) |
| reference loop margin (dB) | at least 6 | 9.18 | 9.24 | 8.84 | schematic th_bias, signoff sim bias_loop | met |
| reference start-up after a 1 us supply ramp, loaded by the landed fan-out (us) | at most 2 | 0.094 | 0.168 | 0.105 | schematic th_bias, signoff sim startup | met |
| core alone, feedthrough (dB) | at least 60 | 89.5 | 89.3 | 95.9 | extracted core alone, make core | met |
| model feedthrough error (dB) | at most 3 | 0.49 | 1.22 | 2.09 | model against extracted, make model | met |
| stretch: feedthrough (dB) | at least 70 | 90.3 | 88.0 | 93.8 | extracted, make corners | met |
| stretch: SFDR at 48.4375 MHz (dB) | at least 60 | 59.5 | 56.1 | 60.7 | extracted, signoff sim record_nyquist | missed at tt and slow; a stretch row, which gates nothing (design notes, "Third harmonic near Nyquist after the buffer was drawn") |

The project adds rows of its own (extracted, from `make corners`, except the reference's spread from the `bias` bench on the schematic th_bias, the rppd noise from the `noise` bench and the model's SFDR from `make model`):

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain of the record (V/V) | 0.9 to 1.1 | 1.009 | 1.021 | 0.990 | met |
| reference I·rppd spread, -40 to 125 C (%) | at most 10 | 0.08 | 0.56 | 0.56 | met |
| off Q5 and Q7 reverse bias in hold (V) | at least 0 | 0.18 | 0.16 | 0.08 | met |
| Vce after the clock stops with both inputs low (V) | at most 1.5 | 1.12 | 1.17 | 1.04 | met |
| Vce from the hold edge after the clock stops in hold, 47 MHz full scale running (V) | at most 1.5 | 1.43 | 1.40 | 1.36 | met |
| watchdog firing time after the clock stops in hold (ns) | at least 7.5 | 11.8 | 13.6 | 10.3 | met |
| rppd noise in .noise against 4kTR | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | met |
| model SFDR, 4096 samples at 10.96 MHz (dB) | at least 60 | 70.2 | 67.2 | 68.8 | met (model) |

Three blocks are drawn, each by one short script (`make layout`) and each signed off on its own by `signoff run` of its configuration, which finds no DRC error, an LVS match and a capacitance-only extraction (`make core` for th_core, `signoff run signoff/th_inbuf.toml` and `signoff/th_outbuf.toml` for the buffers):

| block | size (um) | area (um2) | LVS | wiring capacitance | own row |
|---|---|---|---|---|---|
| th_inbuf | 262.0 by 431.5 | 113,053 | 33 devices, 9 ports | 3392 fF | third harmonic -67.2, -66.3 and -66.7 dBc at tt, slow, fast (at most -60) |
| th_core | 145.6 by 272.1 | 39,615 | 82 devices, 9 ports | 1236 fF | feedthrough of the core alone, in the table above |
| th_outbuf | 159.3 by 68.4 | 10,887 | 22 devices, 7 ports | 520 fF | settling to 0.5 mV 0.65, 0.70 and 0.62 ns at tt, slow, fast (at most 1) |

The straps of a replica string add at most 0.31 fF to a mid-node beyond its two cells' own metal (`make core`). Each script prints the largest distance from N+ active to a contacted substrate tie (58.24, 13.01 and 14.27 um in th_core, th_inbuf and th_outbuf) and to any P+ area, the npn13G2 cells' uncontacted rings included (5.80, 2.26 and 3.66 um); signoff's DRC, which holds the kit's latch-up rule LU.b, passes all three. The buffers' MOS devices are drawn as a few wide fingers, because the extraction writes every finger as a device of its own, and their widths were raised to keep the currents at tt (design notes); the schematics in `cells/` follow the layout. The wire loads `Cw_*` of the nets between blocks stay in `top/shroudhold.spice` as estimates until the top is drawn, and th_bias and th_clkshift are not drawn yet.

![th_core layout, drawn by layout/th_core.py](doc/th_core_layout.png)

![th_inbuf layout, drawn by layout/th_inbuf.py](doc/th_inbuf_layout.png)

![th_outbuf layout, drawn by layout/th_outbuf.py](doc/th_outbuf_layout.png)

One row of the specification is not met. The pedestal stands open in `signoff/pending` after three recorded attempts with its best figure, and the locked limits mark it out of reach. The pedestal is out of reach in this switch under the kit's mismatch model, which draws every npn13G2 instance's area with a 10 % sigma. Each Nx=1 unit of Q5 moves the pedestal by 0.33 mV for 10 % of its area (`make pedestal-budget`, schematic core), and the four units a side that acquisition needs set a floor of 0.93 mV of sigma. On the present circuit the 30 samples a corner give a sigma of 0.97 to 1.07 mV and a mean plus 3 sigma of +3.24 mV at fast. The run before the buffers were drawn gave 1.22 to 1.39 mV and -4.44 mV on the same core: the extracted th_inbuf comes before the core in the netlist and holds other instances than its schematic, which changes the draws of every later instance, so the smaller sigma is a change of draws and not of the circuit. On the core before the replica array was redrawn the sigma was 1.07 to 1.16 mV. The design notes give the budget, and `doc/attempts/` holds a record of each of the three attempts, the third with the floor.

The stretch row for the SFDR near Nyquist, which gates nothing, has been missed at tt and slow since the buffers were drawn: 59.5 and 56.1 dB against 60 dB (60.7 dB at fast), where the schematic buffers read 61.9, 60.9 and 60.9 dB. The largest spur is the input buffer's third harmonic, and it comes from the wide MOS fingers that keep the extracted buffer small, not from its wiring; the record at 10.9375 MHz lost 4.4 dB at slow as well, and its worst corner keeps 5.3 dB of margin. The design notes give the diagnosis and three attempts that did not restore it.

A clock that rests in hold used to let the hold nodes droop until Q5 stood off up to 1.97 V. The clock shifter now holds a watchdog (figures from `make corners`, extracted), which returns the switch to track 10.3 to 13.6 ns after the falling CLK edge of a hold that does not end, and releases it at the next CLK high. Q5 then stays under 1.43 V from the hold edge on, with the sample taken at the trough of node A and a full-scale 47 MHz input still running, and the first sample after the clock restarts lies within 0.72 mV of the sample taken at the stop. The static input WDEN enables the watchdog and is tied to VCC in use. The feedthrough benches hold it low, because their 42.6 ns hold outlasts the watchdog, and every other bench holds it high. The record bench also prints the held output's delay (0.20 ns at tt). The stress bench prints the twice-full-scale case as figures of its own: the largest npn13G2 Vce reaches 1.74 V at the slow corner, and at the fast corner the off switch junctions come 34 mV forward.

The Python model (`shroudhold/model.py`) is fitted by the `model` bench to block runs of th_inbuf, th_core and th_outbuf at the corner it is called for, on the same extracted netlists, and the same bench runs the whole IP's feedthrough on transistors beside it. Its feedthrough agrees with the extracted transistors within 0.49, 1.22 and 2.09 dB at tt, slow and fast (`make model`; 0.24 to 0.72 dB before the buffers were drawn), after a full-scale block run of the core joined its small-signal couplings (design notes). Over records of 4096 samples it gives an SFDR of 67.2 to 71.1 dB and an SNDR of 59.7 to 61.6 dB from 1.5 to 48.4 MHz, where the SNDR includes the sampled noise. Those are model figures, and the model leaves out the switch's and the buffer's dynamic distortion, so its SFDR is an upper bound: near Nyquist the transistor record reads 56.1 to 60.7 dB where the model reads 67.8 to 70.8 dB. The sampled noise is a `.noise` estimate (the `noise` bench, extracted): 307, 271 and 350 uV rms differential at tt, slow and fast, of which kT/C is 91, 76 and 110 uV.

`make tracking` compares the replica strings with one fixed cap_cmim a side, nulled at tt and 27 C on a patched copy of the schematic core. Over tt at -40, 27 and 125 C and the slow and fast corners, the strings read 77.5 to 95.1 dB (extracted core, schematic buffers) and the fixed capacitor 64.1 to 73.3 dB. The fixed capacitor holds its null over temperature but drifts by about ±560 ppm in phase over the process corners of this kit, and it keeps about 220 ppm of quadrature. These runs were made before the watchdog was added and before the buffers were drawn, and `make tracking` was not rerun on the three extracted blocks; the feedthrough bench holds the watchdog off. Under mismatch, the 30 fixed-seed samples of `make mc` at each corner (extracted) read means of 76.3, 77.3 and 76.9 dB and worsts of 64.3, 62.9 and 65.6 dB at tt, slow and fast. Every sample gave a figure, none lies under 60 dB, and two (one at tt, one at slow) lie under 65 dB.

The single-block runs at five crossings of the ranges (slow transistors cold at 3.5 V and hot at 3.1 V, fast transistors hot at 3.1 V, and fast or slow passives against the other transistors at 27 C and 3.3 V) meet every figure with the three blocks extracted (`make crossings`, `doc/crossings.md`): the core alone's feedthrough reads 71.3 to 83.9 dB, the buffer's third harmonic -65.3 to -68.2 dBc and the output followers' settling 0.60 to 0.75 ns. The whole IP's acquisition at slow transistors, 3.1 V and 125 C reads 3.97 ns against 4 ns, 0.27 ns more than before the buffers were drawn, which is the smallest margin of any figure there.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the check named beside it must fail on that copy. Those on a drawn block rebuild it with its own target (`make layout-core`, `make layout-inbuf`).

| fault | configuration | caught by |
|---|---|---|
| Q5 collectors on VCC, the textbook follower, in the cell, the drawn core and the probes | whole IP | `vce` row: 1.65 to 1.69 V against 1.5 V at five of the six corner and supply points in CI's `signoff run` on the three extracted blocks, but at slow and 3.5 V the faulted copy finds no operating point, so the row errors and the fault stands open in `signoff/pending` as a listed miss (design notes) |
| delta-Vbe resistor of the reference drawn at the wrong length | whole IP | `bias_flat` row |
| input buffer's degeneration drawn at the load's width, in the cell and in its layout script | whole IP | `model_sfdr` row, through the model's run of the extracted th_inbuf |
| replica strings tapped onto their own side's A, past their top track and R_X | drawn core | LVS |
| top tracks paired by side, with no shield between A and its own hold track | drawn core | `core_feedthrough` row (42.4 to 44.0 dB, extracted core, from the faults of `signoff run signoff/th_core.toml` in `make core`); DRC and LVS pass |

## Set-up and use

Two commands do all the work on a fresh machine:

```
make tt      # the whole track-and-hold at typical: full-scale step and the 64-sample record
make test    # unit tests, the three drawn blocks, then signoff run on every configuration in signoff/
```

The other targets run the longer sweeps. Each writes its rows, missed ones and failed runs included, into `doc/results/`.

| target | what it runs |
|---|---|
| `make corners` | the step, the record, feedthrough, droop, stress, the stopped clock and the watchdog at tt, slow and fast (`doc/results/corners.md`) |
| `make mc` | the pedestal and, outside CI, the feedthrough over 30 fixed-seed mismatch samples at each corner (`doc/results/mc.md`) |
| `make core` | draws the core, runs its own configuration (DRC, LVS, extraction and the core-alone feedthrough), prints each replica mid-node's capacitance from the extraction and reruns feedthrough, acquisition and droop on the extracted core (`doc/results/core.md`) |
| `make tracking` | the whole IP's feedthrough at tt at -40, 27 and 125 C and at slow and fast, for the replica strings on the extracted core and for one fixed cap_cmim a side on a patched copy (`doc/results/tracking.md`) |
| `make pedestal-budget` | each device group's share of the pedestal sigma at tt, printed beside the last `make mc` sigma |
| `make model` | the model bench at each corner, the model's table and the whole IP's feedthrough at 5 MHz at fast (`doc/results/model.md`) |
| `make datasheet` | the plots in `doc/plots/` from the runs of `make corners`, `make mc` and `make model`, running whichever is missing |
| `make layout` | draws th_core, th_inbuf and th_outbuf into `build/core/`, `build/inbuf/` and `build/outbuf/`, and their pictures in `doc/` |
| `make blocks` | single-block benches at the corners |
| `make crossings` | single-block benches at five crossings of the ranges, outside CI (`doc/crossings.md`) |

CI runs `.ci/run`, which installs what it uses and calls `make test`. A whole `.ci/run` of commit 12a61e0 on a clean clone with an empty HOME passed: exit 0, SIGNOFF PASS for th_core, th_inbuf and th_outbuf, and SIGNOFF OPEN for the whole IP on nothing but the rows of `signoff/pending` (the pedestal, unmet and out of reach with its three records, and the collector fault as a listed miss). `make test` took 5108 s on 8 cores: 129 s of unit tests, 3372 s and 1081 s in the whole IP's specification check and faults, 165 s and 160 s in the core's, 124 s in th_inbuf's and 19 s in th_outbuf's specification check. That is 3308 s over the 30-minute aim, inside the 120-minute limit. The circuit and benches are those of commit a510bfa, whose run took 2482 s, and every stage, the unchanged unit tests included, took 1.5 to 2.3 times as long as there, which points to the machine rather than to the work. Where the system Python refuses a plain `pip install` (pip prints its PEP 668 note into the log), `.ci/run` installs again with `--break-system-packages`. In the run of a510bfa the whole IP's benches held the cores for about 10,200 s of ngspice runs (summed from the run folders' times) beside the model bench, whose three corners run their block runs three at a time, so the specification check is bound by the work and not by the order in which signoff starts the benches: the 30 mismatch samples of the pedestal took 2014 s, the stress bench 1887 s (and the collector fault reruns it at its six supply and corner points), the Nyquist record 1364 s, the droop bench 1276 s and the 10.9 MHz record 1037 s. The two records run at a 20 ps step. The time has not been brought back under the aim; the records' saved waveforms (each run writes about 150 MB of text for the post) and the stress bench's step are the next places to look. The commit that records this run changes only the README and the design notes.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and corners |
| signoff | the project's sign-off. It runs the benches at each corner and judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| Python 3.11 with numpy, matplotlib and pytest | the measurement package `shroudhold` (post scripts of the benches), the model, the datasheet plots and their tests |
| Magic 8.3 | draws the three drawn blocks from their scripts' placement and wiring |
| KLayout Python module | builds the kit's device PCells for the layout scripts and draws their pictures |
| GNU make | the targets above |

signoff runs the kit's KLayout DRC deck, Magic's extraction and netgen's LVS itself. The measurement package and the model use numpy, and the datasheet plots use matplotlib. The model's fits are least-squares polynomials, so scipy is not needed.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block |
| `top/shroudhold.spice` | the top cell and its estimated wire loads `Cw_*` |
| `benches/` | ngspice decks; `circuit.inc` holds the supply, sources and the converter's sampling network, and `harness.inc` adds the pseudo-transient operating point of the transient benches from `settle.inc`, long enough for the replica strings to settle |
| `shroudhold/` | measurement code run by the benches' post scripts, the noise post (`noise.py`), the model (`model.py`), its block runs and fits (`blocks.py`) and its bench (`modelbench.py`) |
| `layout/th_core.py`, `layout/th_inbuf.py`, `layout/th_outbuf.py` | the scripts that draw the switch core, the input buffer and the output followers |
| `layout/drawing.py` | what the three scripts share: placing a kit PCell, writing Magic's commands, the printed figures and the picture |
| `tests/` | pytest tests of the measurement code, the model, the scripts and the probe generator, `tests/cases/` their inputs, `tests/faults/` the planted faults |
| `signoff/` | the configurations of the whole IP and of the three drawn blocks, their locked limits, the locked limits of th_bias and th_clkshift, which get a configuration when they are drawn, and the open items; outside CI, `signoff/crossings/` the crossings, `signoff/mismatch/` the feedthrough under mismatch and `signoff/model/` the 5 MHz feedthrough point |
| `scripts/nodesets.py` | writes `benches/nodeset.inc` from the operating point of the `operating_point` bench |
| `scripts/probes.py` | writes `benches/probes.inc`, a collector-emitter probe for every bipolar instance of the cells |
| `scripts/record.py` | writes a sweep's rows into `doc/results/` |
| `scripts/tracking.py` | runs and records `make tracking`, with the fixed-capacitor patch applied to a copy |
| `scripts/midnodes.py` | prints each replica mid-node's capacitance from the core's extraction |
| `scripts/progress.py` | prints one line per finished run of a long target |
| `scripts/datasheet.py` | draws the datasheet's plots into `doc/plots/` |
| `doc/` | the datasheet, design notes, the design review record, the recorded sweeps (`results/`), the plots (`plots/`) and the records of the pedestal's attempts (`attempts/`) |
