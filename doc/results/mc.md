# make mc

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml pedestal --corner tt,slow,fast --samples 30
```

The command exited with status 1. Every row was measured, so the status reports the missed rows listed below.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential hold step before trim, mean and 3 sigma over the mismatch run | at least -2, at most 2 | 3.2397 | mV | fast, 3sigma of 30 samples | -3.1923 | 3.2397 | missed on the schematic |

## Each row at each corner

- pedestal tt mismatch: ped_mv=-2.766..1.6701(sigma 1.07), vce_max_v=1.0403..1.0626(sigma 0.0056), vce_max_hv_v=1.4212..1.4538(sigma 0.00832)
- pedestal slow mismatch: ped_mv=-2.3645..1.6776(sigma 0.966), vce_max_v=1.0845..1.0973(sigma 0.00336), vce_max_hv_v=1.4523..1.4821(sigma 0.00753)
- pedestal fast mismatch: ped_mv=-2.9371..1.5267(sigma 1.07), vce_max_v=0.97072..1.0046(sigma 0.00802), vce_max_hv_v=1.423..1.4558(sigma 0.00807)
- row pedestal, missed on the schematic: 3.239728 mV (at least -2, at most 2) at fast, 3sigma of 30 samples; 6 values from -3.1923 to 3.2397, 6 outside
- Not a sign-off. Schematic of th_bias, th_clkshift; runs in build/signoff/shroudhold.sim.pedestal/spec

## Feedthrough under mismatch

The whole IP's feedthrough testbench runs over mismatch samples with the same fixed seeds as the pedestal, under the configuration `signoff/mismatch/feedthrough.toml`, which adds its row feedthrough_mc (at least 60 dB at every sample) to the whole IP's and stays outside CI. The run simulated the extracted core and buffers, with th_bias and th_clkshift as schematics. Each sample's figures are read from its own post log, `feedthrough/CORNER_sample_N/post.log` in the run folder. A sample whose post fails one of its own checks, or cannot measure its figures, gives no figure and is counted and listed below with the reason from that log.

Written by `scripts/record.py` from this run:

```
signoff sim signoff/mismatch/feedthrough.toml feedthrough --corner tt,slow,fast --samples 30
```

The command exited with status 0, and its runs are kept in `build/signoff/feedthrough.sim.feedthrough/spec`.

Sigma is the sample standard deviation, and the worst is the least attenuation. The in-phase and quadrature parts of the residual are in ppm of the input tone.

| corner | samples | with a figure | mean (dB) | sigma (dB) | worst (dB) | under 60 dB | under 65 dB | in-phase mean (ppm) | in-phase sigma (ppm) | quadrature mean (ppm) | quadrature sigma (ppm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 30 | 76.26 | 7.41 | 64.26 (sample 29) | 0 | 1 | 30.3 | 260.4 | -45.8 | 34.5 |
| slow | 30 | 30 | 77.26 | 9.77 | 62.85 (sample 29) | 0 | 1 | 28.4 | 291.7 | 13.1 | 23.5 |
| fast | 30 | 30 | 76.91 | 6.84 | 65.62 (sample 29) | 0 | 0 | 40.6 | 227.9 | -37.3 | 40.2 |

### Samples without a figure

Every sample gave a figure.

### Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 88.044 | dB | slow | 88.044 | 93.823 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 88.044 | dB | slow | 88.044 | 93.823 | met on the schematic (stretch) |
| hold-mode feedthrough attenuation at 47 MHz over the fixed-seed mismatch samples, extracted core | at least 60 | 62.855 | dB | slow sample 29 | 62.855 | 96.464 | met on the schematic |

### Each row at each corner

- feedthrough tt mismatch: mid_p1a_track_v=2.2045..2.2594(sigma 0.0138), mid_p1b_track_v=1.8496..1.901(sigma 0.0119), mid_p1a_hold_v=2.2768..2.3266(sigma 0.012), mid_p1b_hold_v=1.8786..1.9287(sigma 0.0117), mid_n1a_hold_v=2.2821..2.3344(sigma 0.0123), mid_n1b_hold_v=1.884..1.9392(sigma 0.0119), atten_db=64.26..88.946(sigma 7.41), tone_out_uv=17.844..306.06(sigma 80.3), tone_in_v=0.4998..0.49981(sigma 1.69e-06), inphase_ppm=-508.41..591.71(sigma 260), quadrature_ppm=-157.7..9.6659(sigma 34.5), q5_off_margin_v=1.2536..1.34(sigma 0.0243), sink_headroom_v=0.37965..0.4998(sigma 0.0303), vce_max_v=1.1955..1.2328(sigma 0.00719), vce_max_hv_v=1.448..1.4777(sigma 0.00787)
- feedthrough slow mismatch: mid_p1a_track_v=1.9154..1.9729(sigma 0.0136), mid_p1b_track_v=1.4214..1.4637(sigma 0.0103), mid_p1a_hold_v=1.9921..2.0346(sigma 0.0112), mid_p1b_hold_v=1.453..1.4903(sigma 0.00999), mid_n1a_hold_v=1.9971..2.0437(sigma 0.0112), mid_n1b_hold_v=1.4593..1.5024(sigma 0.0103), atten_db=62.855..96.464(sigma 9.77), tone_out_uv=7.5096..359.83(sigma 94.1), tone_in_v=0.49983..0.49984(sigma 1.05e-06), inphase_ppm=-539.71..717.62(sigma 292), quadrature_ppm=-57.112..52.062(sigma 23.5), q5_off_margin_v=1.1866..1.2673(sigma 0.0218), sink_headroom_v=0.25549..0.33041(sigma 0.0222), vce_max_v=1.2403..1.2547(sigma 0.00378), vce_max_hv_v=1.4788..1.5078(sigma 0.00718)
- feedthrough fast mismatch: mid_p1a_track_v=2.5237..2.5967(sigma 0.0174), mid_p1b_track_v=2.3425..2.41(sigma 0.0161), mid_p1a_hold_v=2.6009..2.6681(sigma 0.0156), mid_p1b_hold_v=2.3774..2.4453(sigma 0.0159), mid_n1a_hold_v=2.6061..2.6767(sigma 0.0153), mid_n1b_hold_v=2.3825..2.4548(sigma 0.0145), atten_db=65.615..87.1(sigma 6.84), tone_out_uv=22.071..261.83(sigma 69.8), tone_in_v=0.49978..0.49982(sigma 6.75e-06), inphase_ppm=-432.64..494.12(sigma 228), quadrature_ppm=-174.08..29.028(sigma 40.2), q5_off_margin_v=1.3052..1.4311(sigma 0.0303), sink_headroom_v=0.55372..0.67803(sigma 0.0264), vce_max_v=1.1199..1.1756(sigma 0.0106), vce_max_hv_v=1.434..1.4645(sigma 0.00796)
- row feedthrough, met on the schematic: 88.04362 dB (at least 60) at slow; 3 values from 88.044 to 93.823
- row feedthrough_70, met on the schematic: 88.04362 dB (at least 70) at slow; 3 values from 88.044 to 93.823
- row feedthrough_mc, met on the schematic: 62.85463 dB (at least 60) at slow sample 29; 90 values from 62.855 to 96.464
- Not a sign-off. Schematic of th_bias, th_clkshift; runs in build/signoff/feedthrough.sim.feedthrough/spec
