# make model

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml model --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model feedthrough minus transistor feedthrough, magnitude, at the same corner | at most 3 | 0.71782 | dB | fast | 0.24097 | 0.71782 | met on the schematic |
| model: SFDR of a 4096-sample record at 100 MS/s, 10.96 MHz full-scale input | at least 60 | 66.894 | dB | fast | 66.894 | 70.848 | met on the schematic |

## Each row at each corner

- row model_feedthrough, met on the schematic: 0.717824 dB (at most 3) at fast; 3 values from 0.24097 to 0.71782
- row model_sfdr, met on the schematic: 66.8935 dB (at least 60) at fast; 3 values from 66.894 to 70.848
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.model/spec

Model of the track-and-hold at tt (27 C, 3.3 V)

| figure | model |
|---|---|
| atten_db | 89.47 |
| ped_mean_mv | -0.08481 |
| ped_sigma_mv | 0.8578 |
| ped_mv | -2.658 |
| hold_charge_fc | 72.15 |
| droop_mv | 0.2367 |
| c_hold_pf | 1.324 |
| bw_mhz | 518.9 |
| t_settle_ns | 2.331 |
| noise_uv | 286.6 |
| noise_inbuf_uv | 199 |
| noise_rb_uv | 187.5 |
| noise_switch_uv | 33.29 |
| noise_ktc_uv | 79.11 |
| sfdr_db | 70.85 |
| sndr_db | 61.37 |
| sfdr_nyquist_db | 71.48 |
| sndr_nyquist_db | 61.41 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 71.8 | 61.5 |
| 10.9619 | 70.8 | 61.4 |
| 24.4385 | 70.9 | 61.4 |
| 36.6455 | 71.1 | 61.4 |
| 48.4131 | 71.5 | 61.4 |

Model of the track-and-hold at slow (-40 C, 3.1 V)

| figure | model |
|---|---|
| atten_db | 88.9 |
| ped_mean_mv | -0.08079 |
| ped_sigma_mv | 0.8657 |
| ped_mv | -2.678 |
| hold_charge_fc | 63.7 |
| droop_mv | 0.2496 |
| c_hold_pf | 1.442 |
| bw_mhz | 451.1 |
| t_settle_ns | 2.682 |
| noise_uv | 251.2 |
| noise_inbuf_uv | 179 |
| noise_rb_uv | 160.8 |
| noise_switch_uv | 27.31 |
| noise_ktc_uv | 66.83 |
| sfdr_db | 70.14 |
| sndr_db | 62.4 |
| sfdr_nyquist_db | 70.73 |
| sndr_nyquist_db | 62.46 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 70.9 | 62.5 |
| 10.9619 | 70.1 | 62.4 |
| 24.4385 | 70.2 | 62.4 |
| 36.6455 | 70.4 | 62.4 |
| 48.4131 | 70.7 | 62.5 |

Model of the track-and-hold at fast (125 C, 3.5 V)

| figure | model |
|---|---|
| atten_db | 95.86 |
| ped_mean_mv | -0.08011 |
| ped_sigma_mv | 1.112 |
| ped_mv | -3.415 |
| hold_charge_fc | 85.01 |
| droop_mv | 0.2822 |
| c_hold_pf | 1.209 |
| bw_mhz | 594.1 |
| t_settle_ns | 2.036 |
| noise_uv | 328 |
| noise_inbuf_uv | 218.5 |
| noise_rb_uv | 221.4 |
| noise_switch_uv | 41.63 |
| noise_ktc_uv | 95.36 |
| sfdr_db | 66.89 |
| sndr_db | 59.6 |
| sfdr_nyquist_db | 67.39 |
| sndr_nyquist_db | 59.67 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 67.6 | 59.7 |
| 10.9619 | 66.9 | 59.6 |
| 24.4385 | 66.9 | 59.6 |
| 36.6455 | 67.1 | 59.6 |
| 48.4131 | 67.4 | 59.7 |

## Feedthrough at 5 MHz

`signoff sim signoff/model/feedthrough_5mhz.toml feedthrough_5mhz --corner fast` exited with status 0.

```
feedthrough_5mhz fast: atten_db=58.599, tone_out_uv=587.28, tone_in_v=0.49979, inphase_ppm=40.612, quadrature_ppm=1174.4, q5_off_margin_v=1.2346, sink_headroom_v=0.65255, vce_max_v=1.0894, vce_max_hv_v=1.5255
Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/feedthrough_5mhz.sim.feedthrough_5mhz/spec
```
