# make core

Written by `scripts/record.py` from this run:

```
signoff run signoff/th_core.toml; signoff sim signoff/shroudhold.toml feedthrough acquire droop --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 64.948 | dB | slow | 64.948 | 71.5 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.5766 | ns | slow | 2.6406 | 3.5766 | met on the schematic |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 | 0.85523 | mV | slow temp=125 | 0.084977 | 0.85523 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 64.948 | dB | slow | 64.948 | 71.5 | missed on the schematic (stretch) |

## Each row at each corner

- row feedthrough, met on the schematic: 64.94769 dB (at least 60) at slow; 3 values from 64.948 to 71.5
- row acquisition, met on the schematic: 3.576583 ns (at most 4) at slow; 3 values from 2.6406 to 3.5766
- row droop, met on the schematic: 0.8552329 mV (at most 1) at slow temp=125; 6 values from 0.084977 to 0.85523
- row feedthrough_70, missed on the schematic: 64.94769 dB (at least 70) at slow; 3 values from 64.948 to 71.5, 2 outside
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.feedthrough+acquire+droop/spec
- SIGNOFF PASS th_core: 6 passed; not applicable: lef, rebuilt, goals
