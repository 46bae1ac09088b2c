# make core

Written by `scripts/record.py` from this run:

```
signoff run signoff/th_core.toml; signoff sim signoff/shroudhold.toml feedthrough acquire droop --corner tt,slow,fast
```

The command exited with status 1.

The run is incomplete. The end of its output follows.

```
feedthrough tt: mid_p1a_track_v=2.2389, mid_p1b_track_v=1.8834, mid_p1a_hold_v=2.3115, mid_p1b_hold_v=1.9135, mid_n1a_hold_v=2.3145, mid_n1b_hold_v=1.9188, atten_db=89.788, tone_out_uv=16.195, tone_in_v=0.49979, inphase_ppm=-13.542, quadrature_ppm=-29.439, q5_off_margin_v=1.2775, sink_headroom_v=0.46782, vce_max_v=1.2097, vce_max_hv_v=1.4569
feedthrough slow: mid_p1a_track_v=1.9194, mid_p1b_track_v=1.4203, mid_p1a_hold_v=1.9917, mid_p1b_hold_v=1.4494, mid_n1a_hold_v=1.9953, mid_n1b_hold_v=1.4559, atten_db=89.417, tone_out_uv=16.903, tone_in_v=0.49982, inphase_ppm=-30.032, quadrature_ppm=15.548, q5_off_margin_v=1.2, sink_headroom_v=0.30936, vce_max_v=1.2549, vce_max_hv_v=1.4722
feedthrough fast: mid_p1a_track_v=2.6076, mid_p1b_track_v=2.4249, mid_p1a_hold_v=2.6836, mid_p1b_hold_v=2.46, mid_n1a_hold_v=2.6872, mid_n1b_hold_v=2.4661, atten_db=95.053, tone_out_uv=8.8335, tone_in_v=0.49979, inphase_ppm=17.344, quadrature_ppm=3.4035, q5_off_margin_v=1.346, sink_headroom_v=0.65144, vce_max_v=1.1341, vce_max_hv_v=1.4729
acquire tt: t_acq_ns=3.0381, t_acq_rise_ns=3.0381, t_acq_fall_ns=3.0107, vce_max_v=1.424, vce_max_hv_v=1.6889
acquire slow: t_acq_ns=3.5147, t_acq_rise_ns=3.5147, t_acq_fall_ns=3.4799, vce_max_v=1.4729, vce_max_hv_v=1.6946
acquire fast: t_acq_ns=2.6161, t_acq_rise_ns=2.6161, t_acq_fall_ns=2.5907, vce_max_v=1.3381, vce_max_hv_v=1.7139
droop tt temp=-40: droop_mv=0.13234, droop_pos_mv=0.040709, droop_neg_mv=0.13234, vce_max_v=1.4855, vce_max_hv_v=1.6856
droop tt temp=125: droop_mv=0.57489, droop_pos_mv=0.2015, droop_neg_mv=0.57489, vce_max_v=1.3413, vce_max_hv_v=1.7123
droop slow temp=-40: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.feedthrough+acquire+droop/spec/droop/slow_temp_-40/run.log
droop slow temp=125: droop_mv=0.64741, droop_pos_mv=0.31884, droop_neg_mv=0.64741, vce_max_v=1.3398, vce_max_hv_v=1.7167
droop fast temp=-40: droop_mv=0.1034, droop_pos_mv=0.069933, droop_neg_mv=0.1034, vce_max_v=1.4989, vce_max_hv_v=1.6637
droop fast temp=125: droop_mv=0.51082, droop_pos_mv=0.11953, droop_neg_mv=0.51082, vce_max_v=1.3508, vce_max_hv_v=1.7044
row feedthrough, met on the schematic: 89.41706 dB (at least 60) at slow; 3 values from 89.417 to 95.053
row acquisition, met on the schematic: 3.51469 ns (at most 4) at slow; 3 values from 2.6161 to 3.5147
row droop, not measured: 1 of 6 runs gave no value: at slow temp=-40, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.feedthrough+acquire+droop/spec/droop/slow_temp_-40/run.log
row feedthrough_70, met on the schematic: 89.41706 dB (at least 70) at slow; 3 values from 89.417 to 95.053
Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.feedthrough+acquire+droop/spec
signoff 1.6c: th_core (analog, ihp-sg13g2); logs in build/signoff/th_core
N/A   lef          no block is handed over with a LEF
PASS  lock         2 of 2 items passed, 0 s
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  pex          1 of 1 items passed, 11 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 12 s
PASS  drc          1 of 1 items passed, 40 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         2 of 2 items passed, 597 s
        note: bench core_feedthrough: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: decks with kit devices that are in no layout: core_feedthrough (67)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 483 s
figures: th_core.area_um2=39615
SIGNOFF PASS th_core: 6 passed; not applicable: lef, rebuilt, goals
```

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.5147 | ns | slow | 2.6161 | 3.5147 | met on the schematic |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 |  | mV |  |  |  | not measured |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic (stretch) |

## Each row at each corner

- row feedthrough, met on the schematic: 89.41706 dB (at least 60) at slow; 3 values from 89.417 to 95.053
- row acquisition, met on the schematic: 3.51469 ns (at most 4) at slow; 3 values from 2.6161 to 3.5147
- row droop, not measured: 1 of 6 runs gave no value: at slow temp=-40, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.feedthrough+acquire+droop/spec/droop/slow_temp_-40/run.log
- row feedthrough_70, met on the schematic: 89.41706 dB (at least 70) at slow; 3 values from 89.417 to 95.053
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.feedthrough+acquire+droop/spec
- SIGNOFF PASS th_core: 6 passed; not applicable: lef, rebuilt, goals

## Replica mid-nodes

Written by `scripts/midnodes.py` from the extraction of this run.

midnodes: 48 replica mid-nodes in build/signoff/th_core/netlists/th_core.spice
| mid-node | to VSS (fF) | cells' own metal (fF) | wiring (fF) | to other nets (fF) |
|---|---|---|---|---|
| RN1A | 3.93 | 4.06 | -0.13 | 6.79 |
| RN1B | 3.92 | 4.06 | -0.14 | 6.76 |
| RN1C | 3.92 | 4.06 | -0.14 | 6.76 |
| RN1D | 3.93 | 4.06 | -0.13 | 6.75 |
| RN2A | 3.91 | 4.06 | -0.15 | 6.81 |
| RN2B | 3.90 | 4.06 | -0.16 | 6.77 |
| RN2C | 3.90 | 4.06 | -0.16 | 6.77 |
| RN2D | 3.91 | 4.06 | -0.15 | 6.77 |
| RN3A | 3.99 | 4.06 | -0.07 | 6.75 |
| RN3B | 4.03 | 4.06 | -0.03 | 6.67 |
| RN3C | 4.06 | 4.06 | 0.00 | 6.65 |
| RN3D | 4.07 | 4.06 | 0.01 | 6.64 |
| RN4A | 3.91 | 4.06 | -0.15 | 6.81 |
| RN4B | 3.90 | 4.06 | -0.16 | 6.77 |
| RN4C | 3.90 | 4.06 | -0.16 | 6.77 |
| RN4D | 3.91 | 4.06 | -0.15 | 6.77 |
| RN5A | 4.01 | 4.06 | -0.05 | 6.76 |
| RN5B | 3.99 | 4.06 | -0.06 | 6.71 |
| RN5C | 4.07 | 4.06 | 0.01 | 6.63 |
| RN5D | 4.27 | 4.06 | 0.21 | 6.49 |
| RN6A | 1.67 | 1.39 | 0.28 | 2.42 |
| RN6B | 1.68 | 1.39 | 0.29 | 2.37 |
| RN6C | 1.66 | 1.39 | 0.28 | 2.38 |
| RN6D | 1.69 | 1.39 | 0.31 | 2.35 |
| RP1A | 4.01 | 4.06 | -0.05 | 6.76 |
| RP1B | 3.99 | 4.06 | -0.06 | 6.71 |
| RP1C | 4.07 | 4.06 | 0.01 | 6.63 |
| RP1D | 4.27 | 4.06 | 0.21 | 6.49 |
| RP2A | 3.91 | 4.06 | -0.15 | 6.81 |
| RP2B | 3.90 | 4.06 | -0.16 | 6.77 |
| RP2C | 3.90 | 4.06 | -0.16 | 6.77 |
| RP2D | 3.91 | 4.06 | -0.15 | 6.77 |
| RP3A | 3.99 | 4.06 | -0.07 | 6.75 |
| RP3B | 4.03 | 4.06 | -0.03 | 6.67 |
| RP3C | 4.06 | 4.06 | 0.00 | 6.65 |
| RP3D | 4.07 | 4.06 | 0.01 | 6.64 |
| RP4A | 3.91 | 4.06 | -0.15 | 6.81 |
| RP4B | 3.90 | 4.06 | -0.16 | 6.77 |
| RP4C | 3.90 | 4.06 | -0.16 | 6.77 |
| RP4D | 3.91 | 4.06 | -0.15 | 6.77 |
| RP5A | 3.93 | 4.06 | -0.13 | 6.79 |
| RP5B | 3.92 | 4.06 | -0.14 | 6.76 |
| RP5C | 3.92 | 4.06 | -0.14 | 6.76 |
| RP5D | 3.93 | 4.06 | -0.13 | 6.75 |
| RP6A | 1.67 | 1.39 | 0.28 | 2.42 |
| RP6B | 1.68 | 1.39 | 0.29 | 2.37 |
| RP6C | 1.66 | 1.39 | 0.28 | 2.38 |
| RP6D | 1.69 | 1.39 | 0.31 | 2.35 |
midnodes: largest wiring on a mid-node 0.31 fF (goal 1 fF)
