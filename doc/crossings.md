# Crossings of the ranges

Each block of shroudhold is simulated with its shortest testbench at the crossings below, where process, passives, supply and temperature take combinations that the locked corners tt, slow and fast leave out. th_inbuf, th_core and th_outbuf are drawn and simulated as extracted by signoff, and th_bias and th_clkshift are schematics. th_clkshift has no testbench of its own, so the whole IP's full-scale step (acquire) stands for it.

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
signoff sim signoff/crossings/crossings.toml bias startup bias_loop inbuf core_feedthrough outbuf acquire -j 3
```

The command exited with status 0, and its runs are kept in `build/signoff/crossings.sim.bias+startup+bias_loop+inbuf+core_feedthrough+outbuf+acquire/spec`.

A figure that is missing reads "not run", and a figure outside its limit is marked "missed".

| figure | limit | unit | slow_high | fast_low | slow_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| acquire.t_acq_ns | at most 4 | ns | 3.599 | 2.768 | 3.97 | 2.765 | 3.607 |
| core_feedthrough.atten_db | at least 60 | dB | 73.62 | 83.91 | 71.31 | 76.66 | 76 |
| bias.ir_spread_pct | at most 10 | % | 0.283 | 0.315 | 0.5645 | 0.6707 | 0.7381 |
| bias_loop.margin_db | at least 6 | dB | 9.54 | 8.712 | 8.706 | 8.966 | 9.376 |
| startup.t_start_us | at most 2 | us | 0.1053 | 0.1716 | 0.2781 | 0.1476 | 0.1068 |
| inbuf.hd3_dbc | at most -60 | dBc | -67.01 | -66.23 | -65.25 | -68.2 | -66.57 |
| outbuf.t_settle_ns | at most 1 | ns | 0.6645 | 0.6445 | 0.7479 | 0.5986 | 0.6989 |

Every figure meets its limit at every crossing.
