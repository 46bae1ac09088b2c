# make core

Written by `scripts/record.py` from this run:

```
signoff run signoff/th_core.toml; signoff sim signoff/shroudhold.toml feedthrough acquire droop --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 88.044 | dB | slow | 88.044 | 93.823 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.6599 | ns | slow | 2.7304 | 3.6599 | met on the schematic |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 | 0.59982 | mV | slow temp=125 | 0.12035 | 0.59982 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 88.044 | dB | slow | 88.044 | 93.823 | met on the schematic (stretch) |

## Each row at each corner

- row feedthrough, met on the schematic: 88.04362 dB (at least 60) at slow; 3 values from 88.044 to 93.823
- row acquisition, met on the schematic: 3.659862 ns (at most 4) at slow; 3 values from 2.7304 to 3.6599
- row droop, met on the schematic: 0.599822 mV (at most 1) at slow temp=125; 6 values from 0.12035 to 0.59982
- row feedthrough_70, met on the schematic: 88.04362 dB (at least 70) at slow; 3 values from 88.044 to 93.823
- Not a sign-off. Schematic of th_bias, th_clkshift; runs in build/signoff/shroudhold.sim.feedthrough+acquire+droop/spec
- SIGNOFF PASS th_core: 6 passed; not applicable: lef, rebuilt, goals

## Replica mid-nodes

Written by `scripts/midnodes.py` from the extraction of this run.

midnodes: 48 replica mid-nodes in build/signoff/th_core/netlists/th_core.spice
| mid-node | to VSS (fF) | cells' own metal (fF) | wiring (fF) | to other nets (fF) |
|---|---|---|---|---|
| RN1A | 3.93 | 4.06 | -0.13 | 6.79 |
| RN1B | 3.92 | 4.06 | -0.14 | 6.76 |
| RN1C | 3.92 | 4.06 | -0.14 | 6.76 |
| RN1D | 3.93 | 4.06 | -0.13 | 6.75 |
| RN2A | 3.91 | 4.06 | -0.15 | 6.81 |
| RN2B | 3.90 | 4.06 | -0.16 | 6.77 |
| RN2C | 3.90 | 4.06 | -0.16 | 6.77 |
| RN2D | 3.91 | 4.06 | -0.15 | 6.77 |
| RN3A | 3.99 | 4.06 | -0.07 | 6.75 |
| RN3B | 4.03 | 4.06 | -0.03 | 6.67 |
| RN3C | 4.06 | 4.06 | 0.00 | 6.65 |
| RN3D | 4.07 | 4.06 | 0.01 | 6.64 |
| RN4A | 3.91 | 4.06 | -0.15 | 6.81 |
| RN4B | 3.90 | 4.06 | -0.16 | 6.77 |
| RN4C | 3.90 | 4.06 | -0.16 | 6.77 |
| RN4D | 3.91 | 4.06 | -0.15 | 6.77 |
| RN5A | 4.01 | 4.06 | -0.05 | 6.76 |
| RN5B | 3.99 | 4.06 | -0.06 | 6.71 |
| RN5C | 4.07 | 4.06 | 0.01 | 6.63 |
| RN5D | 4.27 | 4.06 | 0.21 | 6.49 |
| RN6A | 1.67 | 1.39 | 0.28 | 2.42 |
| RN6B | 1.68 | 1.39 | 0.29 | 2.37 |
| RN6C | 1.66 | 1.39 | 0.28 | 2.38 |
| RN6D | 1.69 | 1.39 | 0.31 | 2.35 |
| RP1A | 4.01 | 4.06 | -0.05 | 6.76 |
| RP1B | 3.99 | 4.06 | -0.06 | 6.71 |
| RP1C | 4.07 | 4.06 | 0.01 | 6.63 |
| RP1D | 4.27 | 4.06 | 0.21 | 6.49 |
| RP2A | 3.91 | 4.06 | -0.15 | 6.81 |
| RP2B | 3.90 | 4.06 | -0.16 | 6.77 |
| RP2C | 3.90 | 4.06 | -0.16 | 6.77 |
| RP2D | 3.91 | 4.06 | -0.15 | 6.77 |
| RP3A | 3.99 | 4.06 | -0.07 | 6.75 |
| RP3B | 4.03 | 4.06 | -0.03 | 6.67 |
| RP3C | 4.06 | 4.06 | 0.00 | 6.65 |
| RP3D | 4.07 | 4.06 | 0.01 | 6.64 |
| RP4A | 3.91 | 4.06 | -0.15 | 6.81 |
| RP4B | 3.90 | 4.06 | -0.16 | 6.77 |
| RP4C | 3.90 | 4.06 | -0.16 | 6.77 |
| RP4D | 3.91 | 4.06 | -0.15 | 6.77 |
| RP5A | 3.93 | 4.06 | -0.13 | 6.79 |
| RP5B | 3.92 | 4.06 | -0.14 | 6.76 |
| RP5C | 3.92 | 4.06 | -0.14 | 6.76 |
| RP5D | 3.93 | 4.06 | -0.13 | 6.75 |
| RP6A | 1.67 | 1.39 | 0.28 | 2.42 |
| RP6B | 1.68 | 1.39 | 0.29 | 2.37 |
| RP6C | 1.66 | 1.39 | 0.28 | 2.38 |
| RP6D | 1.69 | 1.39 | 0.31 | 2.35 |
midnodes: largest wiring on a mid-node 0.31 fF (goal 1 fF)
