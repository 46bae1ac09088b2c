# make mc

Written by `scripts/record.py` from this run:

```
signoff sim signoff/shroudhold.toml pedestal --corner tt,slow,fast --samples 30
```

The command exited with status 1. Every row was measured, so the status reports the missed rows listed below.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential hold step before trim, mean and 3 sigma over the mismatch run | at least -2, at most 2 | -3.6542 | mV | tt, 3sigma of 30 samples | -3.6542 | 3.3274 | missed on the schematic |

## Each row at each corner

- pedestal tt mismatch: ped_mv=-2.5007..1.9045(sigma 1.15), vce_max_v=1.0553..1.077(sigma 0.00534), vce_max_hv_v=1.4272..1.4669(sigma 0.00962)
- pedestal slow mismatch: ped_mv=-2.4644..1.495(sigma 1.07), vce_max_v=1.0971..1.113(sigma 0.00418), vce_max_hv_v=1.447..1.5021(sigma 0.0127)
- pedestal fast mismatch: ped_mv=-2.3525..2.0489(sigma 1.16), vce_max_v=0.98422..1.0181(sigma 0.00779), vce_max_hv_v=1.445..1.4805(sigma 0.00942)
- row pedestal, missed on the schematic: -3.654197 mV (at least -2, at most 2) at tt, 3sigma of 30 samples; 6 values from -3.6542 to 3.3274, 6 outside
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.pedestal/spec
