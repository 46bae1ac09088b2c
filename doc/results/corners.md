# make corners

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml acquire record feedthrough droop stress stopped_hold stopped_low watchdog --corner tt,slow,fast
```

The command exited with status 0.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-mode feedthrough attenuation, 1 Vpp differential at 47 MHz, extracted core | at least 60 | 89.404 | dB | slow | 89.404 | 95.146 | met on the schematic |
| 1 V differential step acquired to within 0.5 mV, from the track edge, extracted core | at most 4 | 3.5164 | ns | slow | 2.618 | 3.5164 | met on the schematic |
| SFDR of the 64-sample record at 100 MS/s, 10.9375 MHz full-scale input | at least 60 | 63.822 | dB | fast | 63.822 | 71.949 | met on the schematic |
| largest differential droop over a 5 ns hold at either full-scale level, extracted core, both temperature ends | at most 1 | 0.64294 | mV | slow temp=125 | 0.099117 | 0.64294 | met on the schematic |
| largest npn13G2 collector-emitter voltage in steady clocked operation, both supply ends | at most 1.5 | 1.2924 | V | slow vdd=3.5 | 1.1212 | 1.2924 | met on the schematic |
| average supply power while sampling the record | at most 70 | 66.029 | mW | fast | 46.461 | 66.029 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0) | at least 56 | 63.615 | dB | fast | 63.615 | 71.719 | met on the schematic |
| SNDR of the held 64-sample record against a fitted sine (ENOB 9.0), every corner | at least 56 | 63.615 | dB | fast | 63.615 | 71.719 | met on the schematic |
| stretch: feedthrough attenuation at 47 MHz | at least 70 | 89.404 | dB | slow | 89.404 | 95.146 | met on the schematic (stretch) |
| gain of the held record, VOUTP - VOUTN against VINP - VINN, with its sign | at least 0.9, at most 1.1 | 1.0295 | V/V | slow | 0.9894 | 1.0295 | met on the schematic |
| reverse bias of the off Q5 and Q7 base-emitter junctions in hold, smallest over the run | at least 0 | 0.090949 | V | fast vdd=3.1 | 0.090949 | 0.18392 | met on the schematic |
| largest npn13G2 collector-emitter voltage 1.5 to 2 us after the clock driver stops with both inputs low | at most 1.5 | 1.1986 | V | slow | 1.0799 | 1.1986 | met on the schematic |
| largest npn13G2 collector-emitter voltage from the hold edge to 2 us after the clock stops in hold, sampled at the trough of one node A with a full-scale 47 MHz input running | at most 1.5 | 1.439 | V | tt | 1.3633 | 1.439 | met on the schematic |
| time from the falling CLK edge of a stopped hold until the watchdog takes SAMP through the middle of its swing, one and a half normal holds at the least | at least 7.5 | 10.326 | ns | fast | 10.326 | 13.577 | met on the schematic |

## Each row at each corner

- row feedthrough, met on the schematic: 89.40445 dB (at least 60) at slow; 3 values from 89.404 to 95.146
- row acquisition, met on the schematic: 3.516409 ns (at most 4) at slow; 3 values from 2.618 to 3.5164
- row sfdr, met on the schematic: 63.82192 dB (at least 60) at fast; 3 values from 63.822 to 71.949
- row droop, met on the schematic: 0.6429417 mV (at most 1) at slow temp=125; 6 values from 0.099117 to 0.64294
- row vce, met on the schematic: 1.292372 V (at most 1.5) at slow vdd=3.5; 6 values from 1.1212 to 1.2924
- row power, met on the schematic: 66.0294 mW (at most 70) at fast; 3 values from 46.461 to 66.029
- row sampling_tt, met on the schematic: 63.61463 dB (at least 56) at fast; 3 values from 63.615 to 71.719
- row sampling, met on the schematic: 63.61463 dB (at least 56) at fast; 3 values from 63.615 to 71.719
- row feedthrough_70, met on the schematic: 89.40445 dB (at least 70) at slow; 3 values from 89.404 to 95.146
- row gain, met on the schematic: 1.029543 V/V (at least 0.9, at most 1.1) at slow; 3 values from 0.9894 to 1.0295
- row off_reverse, met on the schematic: 0.09094905 V (at least 0) at fast vdd=3.1; 6 values from 0.090949 to 0.18392
- row stopped_low, met on the schematic: 1.198647 V (at most 1.5) at slow; 3 values from 1.0799 to 1.1986
- row stopped_hold, met on the schematic: 1.438965 V (at most 1.5) at tt; 3 values from 1.3633 to 1.439
- row watchdog_time, met on the schematic: 10.32639 ns (at least 7.5) at fast; 3 values from 10.326 to 13.577
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.acquire+record+feedthrough+droop+stress+stopped_hold+stopped_low+watchdog/spec
