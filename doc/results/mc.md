# make mc

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml pedestal --corner tt,slow,fast --samples 30
```

The command exited with status 1. Every row was measured, so the status reports the missed rows listed below.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential hold step before trim, mean and 3 sigma over the mismatch run | at least -2, at most 2 | -4.1759 | mV | fast, 3sigma of 30 samples | -4.1759 | 4.0644 | missed on the schematic |

## Each row at each corner

- pedestal tt mismatch: ped_mv=-3.15..2.2503(sigma 1.37), vce_max_v=1.0518..1.0704(sigma 0.00503), vce_max_hv_v=1.429..1.4596(sigma 0.00812)
- pedestal slow mismatch: ped_mv=-2.8568..2.0544(sigma 1.22), vce_max_v=1.0934..1.1072(sigma 0.00373), vce_max_hv_v=1.4499..1.4962(sigma 0.0103)
- pedestal fast mismatch: ped_mv=-3.2157..2.3803(sigma 1.37), vce_max_v=0.97993..1.0105(sigma 0.00743), vce_max_hv_v=1.4527..1.4897(sigma 0.00898)
- row pedestal, missed on the schematic: -4.175891 mV (at least -2, at most 2) at fast, 3sigma of 30 samples; 6 values from -4.1759 to 4.0644, 6 outside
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
| tt | 30 | 30 | 75.12 | 6.03 | 64.50 (sample 22) | 0 | 1 | 73.8 | 251.0 | -51.0 | 31.5 |
| slow | 30 | 30 | 75.58 | 7.60 | 64.06 (sample 22) | 0 | 1 | 76.2 | 273.8 | -1.0 | 23.6 |
| fast | 30 | 30 | 76.03 | 6.01 | 64.96 (sample 22) | 0 | 1 | 92.6 | 223.7 | -17.8 | 34.7 |

### Samples without a figure

Every sample gave a figure.

### Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic (stretch) |
| hold-mode feedthrough attenuation at 47 MHz over the fixed-seed mismatch samples, extracted core | at least 60 | 64.064 | dB | slow sample 22 | 64.064 | 94.175 | met on the schematic |

### Each row at each corner

- feedthrough tt mismatch: mid_p1a_track_v=2.2121..2.2562(sigma 0.0103), mid_p1b_track_v=1.8552..1.8964(sigma 0.0102), mid_p1a_hold_v=2.2828..2.3252(sigma 0.0104), mid_p1b_hold_v=1.8852..1.9297(sigma 0.0109), mid_n1a_hold_v=2.2825..2.3287(sigma 0.0117), mid_n1b_hold_v=1.8861..1.9327(sigma 0.0116), atten_db=64.504..86.466(sigma 6.03), tone_out_uv=23.74..297.57(sigma 74.9), tone_in_v=0.49978..0.49979(sigma 2.15e-06), inphase_ppm=-495.58..591.94(sigma 251), quadrature_ppm=-137.88..6.5534(sigma 31.5), q5_off_margin_v=1.2478..1.3579(sigma 0.0273), sink_headroom_v=0.37922..0.49884(sigma 0.0303), vce_max_v=1.2027..1.2858(sigma 0.0154), vce_max_hv_v=1.446..1.4799(sigma 0.00794)
- feedthrough slow mismatch: mid_p1a_track_v=1.8948..1.9375(sigma 0.0095), mid_p1b_track_v=1.3996..1.4324(sigma 0.00798), mid_p1a_hold_v=1.9692..2.0061(sigma 0.00874), mid_p1b_hold_v=1.4276..1.4625(sigma 0.00862), mid_n1a_hold_v=1.9698..2.0083(sigma 0.0106), mid_n1b_hold_v=1.4327..1.4671(sigma 0.00994), atten_db=64.064..94.175(sigma 7.6), tone_out_uv=9.7738..313.05(sigma 84), tone_in_v=0.49981..0.49982(sigma 1.19e-06), inphase_ppm=-557.07..625.71(sigma 274), quadrature_ppm=-50.821..52.013(sigma 23.6), q5_off_margin_v=1.1749..1.2619(sigma 0.0245), sink_headroom_v=0.2552..0.32945(sigma 0.0222), vce_max_v=1.2507..1.2955(sigma 0.00819), vce_max_hv_v=1.4511..1.4967(sigma 0.0102)
- feedthrough fast mismatch: mid_p1a_track_v=2.567..2.6279(sigma 0.0131), mid_p1b_track_v=2.3825..2.447(sigma 0.0139), mid_p1a_hold_v=2.6417..2.7017(sigma 0.0133), mid_p1b_hold_v=2.4179..2.486(sigma 0.0146), mid_n1a_hold_v=2.6419..2.7049(sigma 0.0142), mid_n1b_hold_v=2.4202..2.4838(sigma 0.0143), atten_db=64.964..87.585(sigma 6.01), tone_out_uv=20.872..282.23(sigma 70.1), tone_in_v=0.49967..0.4998(sigma 2.27e-05), inphase_ppm=-411.71..564.21(sigma 224), quadrature_ppm=-123.59..42.083(sigma 34.7), q5_off_margin_v=1.309..1.4565(sigma 0.0335), sink_headroom_v=0.55289..0.67723(sigma 0.0264), vce_max_v=1.1236..1.2324(sigma 0.0195), vce_max_hv_v=1.4613..1.5021(sigma 0.00954)
- row feedthrough, met on the schematic: 89.41706 dB (at least 60) at slow; 3 values from 89.417 to 95.053
- row feedthrough_70, met on the schematic: 89.41706 dB (at least 70) at slow; 3 values from 89.417 to 95.053
- row feedthrough_mc, met on the schematic: 64.06395 dB (at least 60) at slow sample 22; 90 values from 64.064 to 94.175
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/feedthrough.sim.feedthrough/spec
