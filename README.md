# shroudhold

shroudhold is a fully differential bipolar track-and-hold on IHP SG13G2 for a 10-bit, 100 MS/s converter. It follows the current-steered emitter-follower switch of Vorenkamp and Verdaasdonk. Hold-mode feedthrough through the switch's base-emitter capacitance is cancelled by replica npn13G2 junctions that couple each hold node to the opposite side's switch drive, so the cancelling capacitance tracks the switch over process, bias and temperature. The circuit is hand-written SPICE in `cells/`, and every figure below comes from ngspice on the kit's transistor models.

## Block diagram

```
              VCC 3.1 to 3.5 V
  VINP --+  +------------+  AP  +-------------------------------+  HP  +------------+
         +->| th_inbuf   |----->| th_core                       |----->| th_outbuf  |--> VOUTP
  VINN --+  | degenerated|  AN  | Q5 followers, Q6/Q7 steering  |  HN  | emitter    |--> VOUTN
            | pair, 150R |----->| 1 pF cap_cmim holds           |----->| followers  |
            +------------+      | replica strings B5N->HP,      |      +------------+
                 ^   ^          |   B5P->HN                     |            ^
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

## Results

Figures are from the transistor schematics with estimated wire loads (nothing is drawn yet). They come from `signoff run` in CI on the circuit of this commit, whose table is `build/signoff/shroudhold/spec/table.md`, and from `signoff sim signoff/shroudhold.toml BENCH --corner tt,slow,fast` for the figures of each corner. Corners: tt (3.3 V, 27 C), slow (ss, wcs passives and HBTs, 3.1 V, -40 C), fast (ff, bcs, 3.5 V, 125 C).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| feedthrough, 47 MHz (dB) | at least 60 | 78.6 | 77.5 | 79.9 | met on the schematic, extraction pending |
| acquisition, 1 V to 0.5 mV (ns) | at most 4 | 3.41 | 4.51 | 2.83 | missed at slow |
| pedestal, mean and sigma (mV) | mean ± 3 sigma within ±2 | 0.94, 2.54 | 0.83, 2.59 | 0.85, 2.44 | missed (3 sigma about 8 mV); 29, 30 and 29 of 30 samples ran |
| SFDR, 10.9375 MHz (dB) | at least 60 | 66.3 | 70.7 | 64.7 | met |
| droop, 5 ns (mV), -40 C / 125 C | at most 1 | 0.19 / 0.15 | 0.21 / 0.12 | 0.17 / 0.15 | met |
| npn13G2 Vce, 3.1 V / 3.5 V (V) | at most 1.5 | 1.31 / 1.31 | 1.36 / 1.37 | 1.22 / 1.22 | met |
| power (mW) | at most 70 at tt | 55.4 | 46.3 | 65.8 | met |
| SNDR of the record (dB) | at least 56 | 66.2 | 69.9 | 64.7 | met (sampling_tt, sampling) |
| reference loop margin (dB) | at least 6 | 9.18 | 9.24 | 8.84 | met |
| reference start-up (us) | at most 2 | 0.084 | 0.084 | 0.090 | met |
| model feedthrough error (dB) | at most 3 | | | | model not built |
| stretch: feedthrough (dB) | at least 70 | 78.6 | 77.5 | 79.9 | met |
| stretch: SFDR at 48.4375 MHz (dB) | at least 60 | 62.2 | 61.8 | 61.4 | met |

The project adds rows of its own:

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain of the record (V/V) | 0.9 to 1.1 | 1.015 | 1.032 | 0.993 | met |
| reference I·rppd spread, -40 to 125 C (%) | at most 10 | 0.08 | 0.56 | 0.56 | met |
| off Q5 and Q7 reverse bias in hold (V) | at least 0 | 0.20 | 0.17 | 0.11 | met |
| Vce after the clock stops with both inputs low (V) | at most 1.5 | 1.00 | 1.08 | 0.89 | met |
| Vce after the clock stops in hold (V) | at most 1.5 | 1.92 | 1.98 | 1.73 | missed, a stopped clock must not rest in hold |

The record bench also prints the held output's delay, 0.29 ns at tt. The stress bench prints the twice-full-scale case as its own figures (largest npn13G2 Vce 1.55 V at tt, 1.61 V at slow and 3.5 V). `signoff/pending` lists every row that is not met and every part not built yet.

## Set-up and use

Two commands do all the work on a fresh machine:

```
make tt      # the whole track-and-hold at typical: full-scale step and the 64-sample record
make test    # unit tests, then signoff run on every configuration in signoff/, then the open items
```

`make corners`, `make mc` and `make blocks` run the longer sweeps and the single-block benches while you design. CI runs `.ci/run`, which installs what it uses and calls `make test`. A whole `.ci/run` on a clean clone took 503 s on 8 cores, 469 s of it in the specification check of `signoff run`.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and corners |
| signoff | the project's sign-off. It runs the benches at each corner and judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| Python 3.11 with numpy, scipy, matplotlib and pytest | the measurement package `shroudhold` (post scripts of the benches) and its tests |
| GNU make | the targets above |

The measurement package uses numpy only. scipy and matplotlib are installed for the model and the datasheet plots, which are not built yet.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block |
| `top/shroudhold.spice` | the top cell and its estimated wire loads `Cw_*` |
| `benches/` | ngspice decks; `harness.inc` holds the supply, sources and the converter's sampling network |
| `shroudhold/` | measurement code run by the benches' post scripts |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the signoff configuration, the locked limits and the open items |
| `scripts/nodesets.py` | writes `benches/nodeset.inc` from the operating point of the `operating_point` bench |
| `doc/` | design notes and the design review record |
