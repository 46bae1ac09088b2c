# Crossings of the ranges

Each block of shroudhold is simulated with its shortest testbench at the crossings below, where process, passives, supply and temperature take combinations that the locked corners tt, slow and fast leave out. th_core is the drawn core as extracted by signoff, and th_bias, th_inbuf, th_clkshift and th_outbuf are schematics. th_clkshift and th_outbuf have no testbench of their own, so the whole IP's full-scale step (acquire) stands for them.

This page is written by `scripts/record.py` after `make crossings`. To change it, you change the script or the configuration (`signoff/crossings/crossings.toml`) and run the target again.

## Crossings

| crossing | transistors | resistors | capacitors | HBTs | VDD (V) | temperature (C) | vclk (V) |
|---|---|---|---|---|---|---|---|
| slow_high | ss | wcs | wcs | wcs | 3.5 | -40 | 1.26 |
| fast_low | ff | bcs | bcs | bcs | 3.1 | 125 | 1.08 |
| slow_hot | ss | wcs | wcs | wcs | 3.1 | 125 | 1.08 |
| slow_bcs | ss | bcs | bcs | wcs | 3.3 | 27 | 1.188 |
| fast_wcs | ff | wcs | wcs | bcs | 3.3 | 27 | 1.188 |

## Figures

The figures come from this run:

```
signoff sim signoff/crossings/crossings.toml bias startup bias_loop inbuf core_feedthrough acquire -j 3
```

The command exited with status 0, and its runs are kept in `build/signoff/crossings.sim.bias+startup+bias_loop+inbuf+core_feedthrough+acquire/spec`.

A figure that is missing reads "not run", and a figure outside its limit is marked "missed".

| figure | limit | unit | slow_high | fast_low | slow_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| acquire.t_acq_ns | at most 4 | ns | 3.456 | 2.654 | 3.705 | 2.652 | 3.461 |
| core_feedthrough.atten_db | at least 60 | dB | 73.34 | 83.57 | 71.02 | 76.34 | 75.69 |
| bias.ir_spread_pct | at most 10 | % | 0.283 | 0.315 | 0.5645 | 0.6707 | 0.7381 |
| bias_loop.margin_db | at least 6 | dB | 9.54 | 8.712 | 8.706 | 8.966 | 9.376 |
| startup.t_start_us | at most 2 | us | 0.088 | 0.08467 | 0.1942 | 0.05912 | 0.09424 |
| inbuf.hd3_dbc | at most -60 | dBc | -72.1 | -65.09 | -64.61 | -69.59 | -67.85 |

Every figure meets its limit at every crossing.
