# make corners

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml acquire record feedthrough droop stress --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.5147 | ns | slow | 2.6161 | 3.5147 | met on the schematic |
| SFDR of the 64-sample record at 100 MS/s, 10.9375 MHz full-scale input | at least 60 | 63.798 | dB | fast | 63.798 | 71.941 | met on the schematic |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 | 0.64741 | mV | slow temp=125 | 0.1034 | 0.64741 | met on the schematic |
| largest npn13G2 collector-emitter voltage in steady clocked operation, both supply ends | at most 1.5 | 1.2925 | V | slow vdd=3.5 | 1.1214 | 1.2925 | met on the schematic |
| average supply power while sampling the record | at most 70 | 65.769 | mW | fast | 46.281 | 65.769 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0) | at least 56 | 63.597 | dB | fast | 63.597 | 71.726 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0), every corner | at least 56 | 63.597 | dB | fast | 63.597 | 71.726 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 89.417 | dB | slow | 89.417 | 95.053 | met on the schematic (stretch) |
| gain of the held record, VOUTP - VOUTN against VINP - VINN, with its sign | at least 0.9, at most 1.1 | 1.0293 | V/V | slow | 0.98911 | 1.0293 | met on the schematic |
| reverse bias of the off Q5 and Q7 base-emitter junctions in hold, smallest over the run | at least 0 | 0.090955 | V | fast vdd=3.1 | 0.090955 | 0.18468 | met on the schematic |

## Each row at each corner

- row feedthrough, met on the schematic: 89.41706 dB (at least 60) at slow; 3 values from 89.417 to 95.053
- row acquisition, met on the schematic: 3.51469 ns (at most 4) at slow; 3 values from 2.6161 to 3.5147
- row sfdr, met on the schematic: 63.79822 dB (at least 60) at fast; 3 values from 63.798 to 71.941
- row droop, met on the schematic: 0.647405 mV (at most 1) at slow temp=125; 6 values from 0.1034 to 0.64741
- row vce, met on the schematic: 1.292492 V (at most 1.5) at slow vdd=3.5; 6 values from 1.1214 to 1.2925
- row power, met on the schematic: 65.7685 mW (at most 70) at fast; 3 values from 46.281 to 65.769
- row sampling_tt, met on the schematic: 63.59742 dB (at least 56) at fast; 3 values from 63.597 to 71.726
- row sampling, met on the schematic: 63.59742 dB (at least 56) at fast; 3 values from 63.597 to 71.726
- row feedthrough_70, met on the schematic: 89.41706 dB (at least 70) at slow; 3 values from 89.417 to 95.053
- row gain, met on the schematic: 1.029253 V/V (at least 0.9, at most 1.1) at slow; 3 values from 0.98911 to 1.0293
- row off_reverse, met on the schematic: 0.09095504 V (at least 0) at fast vdd=3.1; 6 values from 0.090955 to 0.18468
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec
