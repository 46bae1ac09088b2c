# make corners

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml acquire record feedthrough droop stress --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 64.948 | dB | slow | 64.948 | 71.5 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.5766 | ns | slow | 2.6406 | 3.5766 | met on the schematic |
| SFDR of the 64-sample record at 100 MS/s, 10.9375 MHz full-scale input | at least 60 | 63.741 | dB | fast | 63.741 | 72.03 | met on the schematic |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 | 0.85523 | mV | slow temp=125 | 0.084977 | 0.85523 | met on the schematic |
| largest npn13G2 collector-emitter voltage in steady clocked operation, both supply ends | at most 1.5 | 1.2917 | V | slow vdd=3.5 | 1.1239 | 1.2917 | met on the schematic |
| average supply power while sampling the record | at most 70 | 65.769 | mW | fast | 46.282 | 65.769 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0) | at least 56 | 63.564 | dB | fast | 63.564 | 71.803 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0), every corner | at least 56 | 63.564 | dB | fast | 63.564 | 71.803 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 64.948 | dB | slow | 64.948 | 71.5 | missed on the schematic (stretch) |
| gain of the held record, VOUTP - VOUTN against VINP - VINN, with its sign | at least 0.9, at most 1.1 | 1.0291 | V/V | slow | 0.98857 | 1.0291 | met on the schematic |
| reverse bias of the off Q5 and Q7 base-emitter junctions in hold, smallest over the run | at least 0 | 0.08958 | V | fast vdd=3.1 | 0.08958 | 0.18341 | met on the schematic |

## Each row at each corner

- row feedthrough, met on the schematic: 64.94769 dB (at least 60) at slow; 3 values from 64.948 to 71.5
- row acquisition, met on the schematic: 3.576583 ns (at most 4) at slow; 3 values from 2.6406 to 3.5766
- row sfdr, met on the schematic: 63.74059 dB (at least 60) at fast; 3 values from 63.741 to 72.03
- row droop, met on the schematic: 0.8552329 mV (at most 1) at slow temp=125; 6 values from 0.084977 to 0.85523
- row vce, met on the schematic: 1.291739 V (at most 1.5) at slow vdd=3.5; 6 values from 1.1239 to 1.2917
- row power, met on the schematic: 65.7686 mW (at most 70) at fast; 3 values from 46.282 to 65.769
- row sampling_tt, met on the schematic: 63.56358 dB (at least 56) at fast; 3 values from 63.564 to 71.803
- row sampling, met on the schematic: 63.56358 dB (at least 56) at fast; 3 values from 63.564 to 71.803
- row feedthrough_70, missed on the schematic: 64.94769 dB (at least 70) at slow; 3 values from 64.948 to 71.5, 2 outside
- row gain, met on the schematic: 1.029082 V/V (at least 0.9, at most 1.1) at slow; 3 values from 0.98857 to 1.0291
- row off_reverse, met on the schematic: 0.08958044 V (at least 0) at fast vdd=3.1; 6 values from 0.08958 to 0.18341
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec
