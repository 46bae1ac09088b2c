# make model

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml model --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model feedthrough minus transistor feedthrough, magnitude, at the same corner | at most 3 | 0.85242 | dB | tt | 0.46136 | 0.85242 | met on the schematic |
| model: SFDR of a 4096-sample record at 100 MS/s, 10.96 MHz full-scale input | at least 60 | 66.799 | dB | fast | 66.799 | 70.857 | met on the schematic |

## Each row at each corner

- row model_feedthrough, met on the schematic: 0.85242 dB (at most 3) at tt; 3 values from 0.46136 to 0.85242
- row model_sfdr, met on the schematic: 66.7995 dB (at least 60) at fast; 3 values from 66.799 to 70.857
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.model/spec

Model of the track-and-hold at tt (27 C, 3.3 V)

| figure | model |
|---|---|
| atten_db | 70.65 |
| ped_mean_mv | -0.08699 |
| ped_sigma_mv | 0.8361 |
| ped_mv | -2.595 |
| hold_charge_fc | 72.3 |
| droop_mv | 0.2316 |
| c_hold_pf | 1.359 |
| bw_mhz | 501.6 |
| t_settle_ns | 2.412 |
| noise_uv | 281.9 |
| noise_inbuf_uv | 195.6 |
| noise_rb_uv | 184.4 |
| noise_switch_uv | 33.12 |
| noise_ktc_uv | 78.11 |
| sfdr_db | 70.86 |
| sndr_db | 61.5 |
| sfdr_nyquist_db | 71.5 |
| sndr_nyquist_db | 61.54 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 71.8 | 61.6 |
| 10.9619 | 70.9 | 61.5 |
| 24.4385 | 70.9 | 61.5 |
| 36.6455 | 71.1 | 61.5 |
| 48.4131 | 71.5 | 61.5 |

Model of the track-and-hold at slow (-40 C, 3.1 V)

| figure | model |
|---|---|
| atten_db | 65.41 |
| ped_mean_mv | -0.08198 |
| ped_sigma_mv | 0.8439 |
| ped_mv | -2.614 |
| hold_charge_fc | 63.85 |
| droop_mv | 0.2439 |
| c_hold_pf | 1.479 |
| bw_mhz | 436.1 |
| t_settle_ns | 2.774 |
| noise_uv | 247.1 |
| noise_inbuf_uv | 176 |
| noise_rb_uv | 158.1 |
| noise_switch_uv | 27.18 |
| noise_ktc_uv | 65.98 |
| sfdr_db | 70.17 |
| sndr_db | 62.52 |
| sfdr_nyquist_db | 70.78 |
| sndr_nyquist_db | 62.58 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 70.9 | 62.6 |
| 10.9619 | 70.2 | 62.5 |
| 24.4385 | 70.2 | 62.5 |
| 36.6455 | 70.4 | 62.5 |
| 48.4131 | 70.8 | 62.6 |

Model of the track-and-hold at fast (125 C, 3.5 V)

| figure | model |
|---|---|
| atten_db | 65.76 |
| ped_mean_mv | -0.08482 |
| ped_sigma_mv | 1.083 |
| ped_mv | -3.335 |
| hold_charge_fc | 85.08 |
| droop_mv | 0.3129 |
| c_hold_pf | 1.24 |
| bw_mhz | 573.9 |
| t_settle_ns | 2.108 |
| noise_uv | 322.6 |
| noise_inbuf_uv | 214.8 |
| noise_rb_uv | 217.6 |
| noise_switch_uv | 41.39 |
| noise_ktc_uv | 94.14 |
| sfdr_db | 66.8 |
| sndr_db | 59.7 |
| sfdr_nyquist_db | 67.3 |
| sndr_nyquist_db | 59.77 |

Long records of 4096 samples at 100 MS/s (model)

| input (MHz) | SFDR (dB) | SNDR (dB) |
|---|---|---|
| 1.5381 | 67.5 | 59.8 |
| 10.9619 | 66.8 | 59.7 |
| 24.4385 | 66.8 | 59.7 |
| 36.6455 | 67.0 | 59.7 |
| 48.4131 | 67.3 | 59.8 |
