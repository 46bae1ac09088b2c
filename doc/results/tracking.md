# make tracking

Written by `scripts/tracking.py` (`make tracking`) from the runs below. Each command ran from the root of its own copy of the project under `build/tracking/`.

```
cd build/tracking/strings && signoff sim signoff/shroudhold.toml feedthrough --corner tt --at temp=-40,27,125 -j 1 --out build/signoff/temperature
cd build/tracking/strings && signoff sim signoff/shroudhold.toml feedthrough --corner slow,fast -j 1 --out build/signoff/process
cd build/tracking/fixed && signoff sim signoff/shroudhold.toml feedthrough --corner tt -j 1 --out build/signoff/null_1
cd build/tracking/fixed && signoff sim signoff/shroudhold.toml feedthrough --corner tt -j 1 --out build/signoff/null_2
cd build/tracking/fixed && signoff sim signoff/shroudhold.toml feedthrough --corner tt --at temp=-40,27,125 -j 2 --out build/signoff/temperature
cd build/tracking/fixed && signoff sim signoff/shroudhold.toml feedthrough --corner slow,fast -j 2 --out build/signoff/process
```

The runs took 5244 s of wall time, at most two ngspice runs at once.

The whole IP's feedthrough bench (1 Vpp differential at 47 MHz) ran for two cancellation networks, each under the five conditions below. The replica strings are the product's network, simulated on the extracted core. The fixed network replaces every replica instance of th_core with one cap_cmim per side, from the opposite side's node A to the hold node (XCFP from AN to HP, XCFN from AP to HN), on the schematic core. It exists only as a patch in `build/tracking/fixed`, and its size nulls the in-phase part of the residual at tt and 27 C.

## Networks

| network | cancellation | th_core | copy |
|---|---|---|---|
| replica strings | 62 replica instances of `cells/th_core.spice` (sha256 dd520db1412d) | extracted from `build/core/th_core.gds` (sha256 90fad8928391) | `build/tracking/strings` |
| fixed cap_cmim | one cap_cmim per side, w = l = 2.360 um | schematic, with the replicas removed | `build/tracking/fixed` |

In the fixed copy, `benches/probes.inc` was written again by `scripts/probes.py`, and 6 lines of `benches/feedthrough.sp` that read removed replica nodes were dropped.

## Null search

The fixed capacitor was sized at tt and 27 C on a 0.005 um grid, by secant steps on the sign of the in-phase part.

| run | w = l (um) | attenuation (dB) | in-phase (ppm) | quadrature (ppm) | run folder |
|---|---|---|---|---|---|
| 1 | 2.360 | 73.19 | -3.9 | -219.1 | `build/tracking/fixed/build/signoff/null_1` |
| 2 | 2.355 | 73.09 | 27.7 | -219.8 | `build/tracking/fixed/build/signoff/null_2` |

The fixed network ran at w = l = 2.360 um, the search's run with the smallest in-phase part.

## Feedthrough under each condition

The specification's feedthrough row asks for at least 60 dB at every corner, and its stretch row for 70 dB.

### Replica strings, extracted core

| condition | process | supply (V) | temperature (C) | attenuation (dB) | in-phase (ppm) | quadrature (ppm) |
|---|---|---|---|---|---|---|
| tt -40 C | tt | 3.3 | -40 | 82.74 | -11.9 | -72.0 |
| tt 27 C | tt | 3.3 | 27 | 89.79 | -13.5 | -29.4 |
| tt 125 C | tt | 3.3 | 125 | 77.49 | -75.8 | 110.0 |
| slow | ss, wcs res, wcs cap, wcs hbt | 3.1 | -40 | 89.42 | -30.0 | 15.5 |
| fast | ff, bcs res, bcs cap, bcs hbt | 3.5 | 125 | 95.05 | 17.3 | 3.4 |

The worst attenuation is 77.49 dB (tt 125 C), and the in-phase part ranges from -75.8 to 17.3 ppm.

Run folders: `build/tracking/strings/build/signoff/temperature`, `build/tracking/strings/build/signoff/process`.

### Fixed cap_cmim, w = l = 2.360 um, schematic core

| condition | process | supply (V) | temperature (C) | attenuation (dB) | in-phase (ppm) | quadrature (ppm) |
|---|---|---|---|---|---|---|
| tt -40 C | tt | 3.3 | -40 | 73.26 | -10.5 | -216.9 |
| tt 27 C | tt | 3.3 | 27 | 73.19 | -3.9 | -219.1 |
| tt 125 C | tt | 3.3 | 125 | 72.95 | -4.3 | -225.0 |
| slow | ss, wcs res, wcs cap, wcs hbt | 3.1 | -40 | 64.80 | 545.4 | -184.3 |
| fast | ff, bcs res, bcs cap, bcs hbt | 3.5 | 125 | 64.13 | -573.5 | -239.0 |

The worst attenuation is 64.13 dB (fast), and the in-phase part ranges from -573.5 to 545.4 ppm.

Run folders: `build/tracking/fixed/build/signoff/temperature`, `build/tracking/fixed/build/signoff/process`.

## Failed runs

Every run gave all three figures.

![in-phase part and attenuation of both networks](../plots/tracking.png)

