# Pedestal, attempt 2: replicas on node A, four Q5 and two Q7 units

## Change

The replica strings were moved from the opposite B5 to the opposite node A, which carries the same signal in hold without the hold step, so the strings no longer add to the pedestal and their track-phase leakage is taken by A's 150 ohm load. Q5 was built from four Nx=1 units a side, the fewest that acquire within 4 ns at every corner, and Q7 from two units, because four Q7 units made the falling step take 4.27 to 4.79 ns at the fast corner (acquire bench, schematic circuit). R_B was drawn 2 um wide, because a 1 um body mismatches by 0.8 % and moves each side's B5 step.

## Figures

`make mc` on the extracted core (30 fixed-seed samples at each corner, all 90 ran) read a sigma of 1.15 mV at tt with a mean of -0.19 mV, 1.07 mV at slow and 1.16 mV at fast, so mean minus 3 sigma reached -3.65 mV against 2 mV.

## What it showed

The sigma fell, but not to the limit. `make pedestal-budget` on the present core, which keeps this change, perturbs one device group at a time by the kit's own sigma (tt, schematic core) and puts most of it in three groups: each Q5 unit moves the pedestal by 0.33 mV for 10 % of its area (0.93 mV of sigma from the eight units of both sides), each Q7 unit by 0.32 mV (0.64 mV from four), and Q6's length by 0.40 mV for 3 nm on one side. In the pedestal bench at tt the hold node rises about 77 mV in common mode at the hold edge (the record does not name the netlist of that run), because SAMP falls before HOLD has turned Q6 on, so the shared tail follows SAMP down by about 0.4 V and Q5's emitter current decays while B5 is still high. That hold edge was the target of attempt 3.
