# make mc

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml pedestal --corner tt,slow,fast --samples 30
```

The command exited with status 1. Every row was measured, so the status reports the missed rows listed below.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential hold step before trim, mean and 3 sigma over the mismatch run | at least -2, at most 2 | -4.4413 | mV | fast, 3sigma of 30 samples | -4.4413 | 3.9136 | missed on the schematic |

## Each row at each corner

- pedestal tt mismatch: ped_mv=-2.4514..3.1094(sigma 1.35), vce_max_v=1.0516..1.0687(sigma 0.00463), vce_max_hv_v=1.4256..1.4596(sigma 0.00889)
- pedestal slow mismatch: ped_mv=-2.3568..3.3431(sigma 1.22), vce_max_v=1.0934..1.1065(sigma 0.00367), vce_max_hv_v=1.4502..1.5038(sigma 0.0124)
- pedestal fast mismatch: ped_mv=-2.4306..2.8951(sigma 1.39), vce_max_v=0.97979..1.0081(sigma 0.00707), vce_max_hv_v=1.4662..1.4976(sigma 0.00887)
- row pedestal, missed on the schematic: -4.441261 mV (at least -2, at most 2) at fast, 3sigma of 30 samples; 6 values from -4.4413 to 3.9136, 6 outside
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.pedestal/spec

## Feedthrough under mismatch

The whole IP's feedthrough testbench runs over mismatch samples with the same fixed seeds as the pedestal, under the configuration `signoff/mismatch/feedthrough.toml`, which adds its row feedthrough_mc (at least 60 dB at every sample) to the whole IP's and stays outside CI. th_core is the extracted core, and th_bias, th_clkshift, th_inbuf and th_outbuf are schematics. Each sample's figures are read from its own post log, `feedthrough/CORNER_sample_N/post.log` in the run folder. A sample whose post fails one of its own checks, or cannot measure its figures, gives no figure and is counted and listed below with the reason from that log.

Written by `scripts/record.py` from this run:

```
signoff sim signoff/mismatch/feedthrough.toml feedthrough --corner tt,slow,fast --samples 30
```

The command exited with status 0, and its runs are kept in `build/signoff/feedthrough.sim.feedthrough/spec`.

Sigma is the sample standard deviation, and the worst is the least attenuation. The in-phase and quadrature parts of the residual are in ppm of the input tone.

| corner | samples | with a figure | mean (dB) | sigma (dB) | worst (dB) | under 60 dB | under 65 dB | in-phase mean (ppm) | in-phase sigma (ppm) | quadrature mean (ppm) | quadrature sigma (ppm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 30 | 77.17 | 6.31 | 66.02 (sample 24) | 0 | 0 | -74.6 | 192.9 | -37.8 | 31.0 |
| slow | 30 | 30 | 77.82 | 8.13 | 64.98 (sample 24) | 0 | 1 | -87.4 | 213.4 | 12.3 | 22.0 |
| fast | 30 | 30 | 79.63 | 8.21 | 67.61 (sample 24) | 0 | 0 | -38.8 | 171.0 | -5.1 | 34.9 |

### Samples without a figure

Every sample gave a figure.

### Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 89.404 | dB | slow | 89.404 | 95.146 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 89.404 | dB | slow | 89.404 | 95.146 | met on the schematic (stretch) |
| hold-mode feedthrough attenuation at 47 MHz over the fixed-seed mismatch samples, extracted core | at least 60 | 64.977 | dB | slow sample 24 | 64.977 | 107.96 | met on the schematic |

### Each row at each corner

- feedthrough tt mismatch: mid_p1a_track_v=2.2107..2.2583(sigma 0.0111), mid_p1b_track_v=1.8532..1.9035(sigma 0.0113), mid_p1a_hold_v=2.2802..2.3299(sigma 0.0114), mid_p1b_hold_v=1.8818..1.9372(sigma 0.0121), mid_n1a_hold_v=2.2821..2.3341(sigma 0.0119), mid_n1b_hold_v=1.8873..1.941(sigma 0.0122), atten_db=66.015..92.2(sigma 6.31), tone_out_uv=12.269..250.05(sigma 58.7), tone_in_v=0.49978..0.49979(sigma 1.98e-06), inphase_ppm=-500.29..291.28(sigma 193), quadrature_ppm=-87.295..13.985(sigma 31), q5_off_margin_v=1.2454..1.3438(sigma 0.026), sink_headroom_v=0.37902..0.49975(sigma 0.0304), vce_max_v=1.2029..1.2847(sigma 0.0153), vce_max_hv_v=1.4472..1.4751(sigma 0.00727)
- feedthrough slow mismatch: mid_p1a_track_v=1.8946..1.9358(sigma 0.0101), mid_p1b_track_v=1.3991..1.4369(sigma 0.0093), mid_p1a_hold_v=1.9712..2.0075(sigma 0.00966), mid_p1b_hold_v=1.4289..1.4668(sigma 0.00961), mid_n1a_hold_v=1.9696..2.0142(sigma 0.0107), mid_n1b_hold_v=1.4286..1.4759(sigma 0.0104), atten_db=64.977..95.008(sigma 8.13), tone_out_uv=8.8798..281.82(sigma 70), tone_in_v=0.49981..0.49982(sigma 1.08e-06), inphase_ppm=-561.64..313.38(sigma 213), quadrature_ppm=-20.189..49.849(sigma 22), q5_off_margin_v=1.1723..1.2539(sigma 0.023), sink_headroom_v=0.25507..0.33034(sigma 0.0223), vce_max_v=1.2497..1.2943(sigma 0.00806), vce_max_hv_v=1.4505..1.5043(sigma 0.0118)
- feedthrough fast mismatch: mid_p1a_track_v=2.5651..2.6301(sigma 0.0138), mid_p1b_track_v=2.3789..2.4484(sigma 0.0148), mid_p1a_hold_v=2.6385..2.705(sigma 0.0142), mid_p1b_hold_v=2.4131..2.4899(sigma 0.0156), mid_n1a_hold_v=2.6414..2.709(sigma 0.0147), mid_n1b_hold_v=2.4204..2.4912(sigma 0.0155), atten_db=67.611..107.96(sigma 8.21), tone_out_uv=1.9987..208.08(sigma 51.5), tone_in_v=0.49967..0.4998(sigma 2.29e-05), inphase_ppm=-414.31..275.84(sigma 171), quadrature_ppm=-72.656..51.5(sigma 34.9), q5_off_margin_v=1.3067..1.4431(sigma 0.0323), sink_headroom_v=0.5526..0.67795(sigma 0.0266), vce_max_v=1.1242..1.2309(sigma 0.0193), vce_max_hv_v=1.4753..1.5092(sigma 0.00892)
- row feedthrough, met on the schematic: 89.40445 dB (at least 60) at slow; 3 values from 89.404 to 95.146
- row feedthrough_70, met on the schematic: 89.40445 dB (at least 70) at slow; 3 values from 89.404 to 95.146
- row feedthrough_mc, met on the schematic: 64.97674 dB (at least 60) at slow sample 24; 90 values from 64.977 to 107.96
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/feedthrough.sim.feedthrough/spec
