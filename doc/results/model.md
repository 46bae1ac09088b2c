# make model

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml model --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model feedthrough minus transistor feedthrough, magnitude, at the same corner | at most 3 | 2.0944 | dB | fast | 0.48948 | 2.0944 | met on the schematic |
| model: SFDR of a 4096-sample record at 100 MS/s, 10.96 MHz full-scale input | at least 60 | 67.202 | dB | slow | 67.202 | 70.173 | met on the schematic |

## Each row at each corner

- row model_feedthrough, met on the schematic: 2.09439 dB (at most 3) at fast; 3 values from 0.48948 to 2.0944
- row model_sfdr, met on the schematic: 67.2019 dB (at least 60) at slow; 3 values from 67.202 to 70.173
- Not a sign-off. Schematic of th_bias, th_clkshift; runs in build/signoff/shroudhold.sim.model/spec

Model of the track-and-hold at tt (27 C, 3.3 V)

| figure | model |
|---|---|
| atten_db | 89.85 |
| ped_mean_mv | -0.08968 |
| ped_sigma_mv | 0.8262 |
| ped_mv | -2.568 |
| hold_charge_fc | 73.5 |
| droop_mv | 0.2236 |
| c_hold_pf | 1.375 |
| bw_mhz | 504.1 |
| t_settle_ns | 2.4 |
| noise_uv | 296 |
| noise_inbuf_uv | 215.4 |
| noise_rb_uv | 184.8 |
| noise_switch_uv | 32.45 |
| noise_ktc_uv | 77.64 |
| sfdr_db | 70.17 |
| sndr_db | 61.02 |
| sfdr_nyquist_db | 70.81 |
| sndr_nyquist_db | 61.06 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 71.1 | 61.1 |
| 10.9619 | 70.2 | 61.0 |
| 24.4385 | 70.2 | 61.0 |
| 36.6455 | 70.4 | 61.0 |
| 48.4131 | 70.8 | 61.1 |

Model of the track-and-hold at slow (-40 C, 3.1 V)

| figure | model |
|---|---|
| atten_db | 89.26 |
| ped_mean_mv | -0.08516 |
| ped_sigma_mv | 0.8363 |
| ped_mv | -2.594 |
| hold_charge_fc | 64.95 |
| droop_mv | 0.2172 |
| c_hold_pf | 1.492 |
| bw_mhz | 439.1 |
| t_settle_ns | 2.755 |
| noise_uv | 258.8 |
| noise_inbuf_uv | 191.9 |
| noise_rb_uv | 158.6 |
| noise_switch_uv | 26.66 |
| noise_ktc_uv | 65.68 |
| sfdr_db | 67.2 |
| sndr_db | 61.51 |
| sfdr_nyquist_db | 67.75 |
| sndr_nyquist_db | 61.62 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 67.7 | 61.6 |
| 10.9619 | 67.2 | 61.5 |
| 24.4385 | 67.3 | 61.5 |
| 36.6455 | 67.5 | 61.6 |
| 48.4131 | 67.8 | 61.6 |

Model of the track-and-hold at fast (125 C, 3.5 V)

| figure | model |
|---|---|
| atten_db | 95.92 |
| ped_mean_mv | -0.08522 |
| ped_sigma_mv | 1.067 |
| ped_mv | -3.285 |
| hold_charge_fc | 85.82 |
| droop_mv | 0.2815 |
| c_hold_pf | 1.259 |
| bw_mhz | 575.7 |
| t_settle_ns | 2.101 |
| noise_uv | 337.5 |
| noise_inbuf_uv | 236.7 |
| noise_rb_uv | 218 |
| noise_switch_uv | 40.52 |
| noise_ktc_uv | 93.43 |
| sfdr_db | 68.8 |
| sndr_db | 59.7 |
| sfdr_nyquist_db | 69.38 |
| sndr_nyquist_db | 59.74 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 69.7 | 59.8 |
| 10.9619 | 68.8 | 59.7 |
| 24.4385 | 68.8 | 59.7 |
| 36.6455 | 69.0 | 59.7 |
| 48.4131 | 69.4 | 59.7 |

## Feedthrough at 5 MHz

`signoff sim signoff/model/feedthrough_5mhz.toml feedthrough_5mhz --corner fast` exited with status 0.

```
feedthrough_5mhz fast: atten_db=58.939, tone_out_uv=564.7, tone_in_v=0.49979, inphase_ppm=31.039, quadrature_ppm=1129.4, q5_off_margin_v=1.2285, sink_headroom_v=0.65274, vce_max_v=1.0944, vce_max_hv_v=1.4898
Not a sign-off. Schematic of th_bias, th_clkshift; runs in build/signoff/feedthrough_5mhz.sim.feedthrough_5mhz/spec
```
