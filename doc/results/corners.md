# make corners

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml acquire record feedthrough droop stress stopped_hold stopped_low watchdog --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 88.044 | dB | slow | 88.044 | 93.823 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.6599 | ns | slow | 2.7304 | 3.6599 | met on the schematic |
| SFDR of the 64-sample record at 100 MS/s, 10.9375 MHz full-scale input | at least 60 | 65.27 | dB | fast | 65.27 | 67.519 | met on the schematic |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 | 0.59982 | mV | slow temp=125 | 0.12035 | 0.59982 | met on the schematic |
| largest npn13G2 collector-emitter voltage in steady clocked operation, both supply ends | at most 1.5 | 1.2499 | V | slow vdd=3.5 | 1.1259 | 1.2499 | met on the schematic |
| average supply power while sampling the record | at most 70 | 68.155 | mW | fast | 45.04 | 68.155 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0) | at least 56 | 64.954 | dB | fast | 64.954 | 67.418 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0), every corner | at least 56 | 64.954 | dB | fast | 64.954 | 67.418 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 88.044 | dB | slow | 88.044 | 93.823 | met on the schematic (stretch) |
| gain of the held record, VOUTP - VOUTN against VINP - VINN, with its sign | at least 0.9, at most 1.1 | 1.0205 | V/V | slow | 0.99016 | 1.0205 | met on the schematic |
| reverse bias of the off Q5 and Q7 base-emitter junctions in hold, smallest over the run | at least 0 | 0.07702 | V | fast vdd=3.1 | 0.07702 | 0.18807 | met on the schematic |
| largest npn13G2 collector-emitter voltage 1.5 to 2 us after the clock driver stops with both inputs low | at most 1.5 | 1.1668 | V | slow | 1.0361 | 1.1668 | met on the schematic |
| largest npn13G2 collector-emitter voltage from the hold edge to 2 us after the clock stops in hold, sampled at the trough of one node A with a full-scale 47 MHz input running | at most 1.5 | 1.4283 | V | tt | 1.3581 | 1.4283 | met on the schematic |
| time from the falling CLK edge of a stopped hold until the watchdog takes SAMP through the middle of its swing, one and a half normal holds at the least | at least 7.5 | 10.316 | ns | fast | 10.316 | 13.567 | met on the schematic |

## Each row at each corner

- row feedthrough, met on the schematic: 88.04362 dB (at least 60) at slow; 3 values from 88.044 to 93.823
- row acquisition, met on the schematic: 3.659862 ns (at most 4) at slow; 3 values from 2.7304 to 3.6599
- row sfdr, met on the schematic: 65.26966 dB (at least 60) at fast; 3 values from 65.27 to 67.519
- row droop, met on the schematic: 0.599822 mV (at most 1) at slow temp=125; 6 values from 0.12035 to 0.59982
- row vce, met on the schematic: 1.249865 V (at most 1.5) at slow vdd=3.5; 6 values from 1.1259 to 1.2499
- row power, met on the schematic: 68.1548 mW (at most 70) at fast; 3 values from 45.04 to 68.155
- row sampling_tt, met on the schematic: 64.95388 dB (at least 56) at fast; 3 values from 64.954 to 67.418
- row sampling, met on the schematic: 64.95388 dB (at least 56) at fast; 3 values from 64.954 to 67.418
- row feedthrough_70, met on the schematic: 88.04362 dB (at least 70) at slow; 3 values from 88.044 to 93.823
- row gain, met on the schematic: 1.020521 V/V (at least 0.9, at most 1.1) at slow; 3 values from 0.99016 to 1.0205
- row off_reverse, met on the schematic: 0.07702045 V (at least 0) at fast vdd=3.1; 6 values from 0.07702 to 0.18807
- row stopped_low, met on the schematic: 1.166762 V (at most 1.5) at slow; 3 values from 1.0361 to 1.1668
- row stopped_hold, met on the schematic: 1.428309 V (at most 1.5) at tt; 3 values from 1.3581 to 1.4283
- row watchdog_time, met on the schematic: 10.3164 ns (at least 7.5) at fast; 3 values from 10.316 to 13.567
- Not a sign-off. Schematic of th_bias, th_clkshift; runs in build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress+stopped_hold+stopped_low+watchdog/spec
