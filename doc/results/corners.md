# make corners

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml acquire record feedthrough droop stress --corner tt,slow,fast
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
record tt: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
record slow: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/slow/run.log
record fast: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/fast/run.log
droop tt temp=-40: droop_mv=0.13234, droop_pos_mv=0.040709, droop_neg_mv=0.13234, vce_max_v=1.4855, vce_max_hv_v=1.6856
droop tt temp=125: droop_mv=0.57489, droop_pos_mv=0.2015, droop_neg_mv=0.57489, vce_max_v=1.3413, vce_max_hv_v=1.7123
droop slow temp=-40: droop_mv=0.23024, droop_pos_mv=0.15002, droop_neg_mv=0.23024, vce_max_v=1.4751, vce_max_hv_v=1.6941
droop slow temp=125: droop_mv=0.64741, droop_pos_mv=0.31884, droop_neg_mv=0.64741, vce_max_v=1.3398, vce_max_hv_v=1.7167
droop fast temp=-40: droop_mv=0.1034, droop_pos_mv=0.069933, droop_neg_mv=0.1034, vce_max_v=1.4989, vce_max_hv_v=1.6637
droop fast temp=125: droop_mv=0.51082, droop_pos_mv=0.11953, droop_neg_mv=0.51082, vce_max_v=1.3508, vce_max_hv_v=1.7044
stress tt vdd=3.1: vce_max_v=1.1926, vce_max_hv_v=1.6434, headroom_min_v=0.29027, vbc_max_v=0.29999, off_be_max_v=-0.18468, off_reverse_v=0.18468, replica_max_v=0.53311, x2_vce_max_v=1.5846, x2_vce_max_hv_v=1.8083, x2_headroom_min_v=0.2884, x2_vbc_max_v=0.46754, x2_off_be_max_v=-0.077488, x2_off_reverse_v=0.077488, x2_replica_max_v=0.58521
stress tt vdd=3.5: vce_max_v=1.2265, vce_max_hv_v=1.7076, headroom_min_v=0.39847, vbc_max_v=0.31383, off_be_max_v=-0.18388, off_reverse_v=0.18388, replica_max_v=0.53556, x2_vce_max_v=1.5845, x2_vce_max_hv_v=1.8726, x2_headroom_min_v=0.39779, x2_vbc_max_v=0.48726, x2_off_be_max_v=-0.073395, x2_off_reverse_v=0.073395, x2_replica_max_v=0.58744
stress slow vdd=3.1: vce_max_v=1.2452, vce_max_hv_v=1.6863, headroom_min_v=0.22266, vbc_max_v=0.3106, off_be_max_v=-0.18193, off_reverse_v=0.18193, replica_max_v=0.65222, x2_vce_max_v=1.7333, x2_vce_max_hv_v=1.8389, x2_headroom_min_v=0.2212, x2_vbc_max_v=0.46143, x2_off_be_max_v=-0.094931, x2_off_reverse_v=0.094931, x2_replica_max_v=0.7052
stress slow vdd=3.5: vce_max_v=1.2925, vce_max_hv_v=1.7574, headroom_min_v=0.25874, vbc_max_v=0.32491, off_be_max_v=-0.1599, off_reverse_v=0.1599, replica_max_v=0.66451, x2_vce_max_v=1.7328, x2_vce_max_hv_v=1.9142, x2_headroom_min_v=0.25838, x2_vbc_max_v=0.48283, x2_off_be_max_v=-0.076328, x2_off_reverse_v=0.076328, x2_replica_max_v=0.71168
stress fast vdd=3.1: vce_max_v=1.1214, vce_max_hv_v=1.6349, headroom_min_v=0.34101, vbc_max_v=0.28528, off_be_max_v=-0.090955, off_reverse_v=0.090955, replica_max_v=0.38119, x2_vce_max_v=1.3674, x2_vce_max_hv_v=1.8057, x2_headroom_min_v=0.33956, x2_vbc_max_v=0.45777, x2_off_be_max_v=0.015426, x2_off_reverse_v=-0.015426, x2_replica_max_v=0.40354
stress fast vdd=3.5: vce_max_v=1.1243, vce_max_hv_v=1.7008, headroom_min_v=0.5223, vbc_max_v=0.29867, off_be_max_v=-0.11339, off_reverse_v=0.11339, replica_max_v=0.38414, x2_vce_max_v=1.3772, x2_vce_max_hv_v=1.8624, x2_headroom_min_v=0.52114, x2_vbc_max_v=0.46139, x2_off_be_max_v=0.0091469, x2_off_reverse_v=-0.0091469, x2_replica_max_v=0.40339
row feedthrough, met on the schematic: 89.41706 dB (at least 60) at slow; 3 values from 89.417 to 95.053
row acquisition, met on the schematic: 3.51469 ns (at most 4) at slow; 3 values from 2.6161 to 3.5147
row sfdr, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
row droop, met on the schematic: 0.647405 mV (at most 1) at slow temp=125; 6 values from 0.1034 to 0.64741
row vce, met on the schematic: 1.292492 V (at most 1.5) at slow vdd=3.5; 6 values from 1.1214 to 1.2925
row power, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
row sampling_tt, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
row sampling, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
row feedthrough_70, met on the schematic: 89.41706 dB (at least 70) at slow; 3 values from 89.417 to 95.053
row gain, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
row off_reverse, met on the schematic: 0.09095504 V (at least 0) at fast vdd=3.1; 6 values from 0.090955 to 0.18468
Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec
```

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.5147 | ns | slow | 2.6161 | 3.5147 | met on the schematic |
| SFDR of the 64-sample record at 100 MS/s, 10.9375 MHz full-scale input | at least 60 |  | dB |  |  |  | not measured |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 | 0.64741 | mV | slow temp=125 | 0.1034 | 0.64741 | met on the schematic |
| largest npn13G2 collector-emitter voltage in steady clocked operation, both supply ends | at most 1.5 | 1.2925 | V | slow vdd=3.5 | 1.1214 | 1.2925 | met on the schematic |
| average supply power while sampling the record | at most 70 |  | mW |  |  |  | not measured |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0) | at least 56 |  | dB |  |  |  | not measured |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0), every corner | at least 56 |  | dB |  |  |  | not measured |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic (stretch) |
| gain of the held record, VOUTP - VOUTN against VINP - VINN, with its sign | at least 0.9, at most 1.1 |  | V/V |  |  |  | not measured |
| reverse bias of the off Q5 and Q7 base-emitter junctions in hold, smallest over the run | at least 0 | 0.090955 | V | fast vdd=3.1 | 0.090955 | 0.18468 | met on the schematic |

## Each row at each corner

- row feedthrough, met on the schematic: 89.41706 dB (at least 60) at slow; 3 values from 89.417 to 95.053
- row acquisition, met on the schematic: 3.51469 ns (at most 4) at slow; 3 values from 2.6161 to 3.5147
- row sfdr, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
- row droop, met on the schematic: 0.647405 mV (at most 1) at slow temp=125; 6 values from 0.1034 to 0.64741
- row vce, met on the schematic: 1.292492 V (at most 1.5) at slow vdd=3.5; 6 values from 1.1214 to 1.2925
- row power, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
- row sampling_tt, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
- row sampling, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
- row feedthrough_70, met on the schematic: 89.41706 dB (at least 70) at slow; 3 values from 89.417 to 95.053
- row gain, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec/record/tt/run.log
- row off_reverse, met on the schematic: 0.09095504 V (at least 0) at fast vdd=3.1; 6 values from 0.090955 to 0.18468
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec
