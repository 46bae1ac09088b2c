# Pedestal, attempt 1: Q5 from eight unit devices

## Change

Each switch follower Q5 was a single Nx=8 npn13G2 instance, and the replica strings were driven from the opposite side's B5. The kit draws the emitter area of every npn13G2 instance with a 10 % sigma whatever its Nx, so one instance turns a tenth of its whole base-emitter coupling into a differential step. Each Q5 was split into eight Nx=1 units a side, whose draws are independent and average. A seventh replica string of Nx=3 was added to keep the feedthrough null, which read 92.8 dB at tt (feedthrough bench, schematic circuit).

## Figures

Before the change, the pedestal bench's 30-sample fixed-seed mismatch run on the schematic circuit read a sigma of 2.54 mV at tt (29 samples ran), 2.59 mV at slow and 2.44 mV at fast, so mean plus 3 sigma was about 8.6 mV against 2 mV. With the eight units the same run at tt read a sigma of 1.46 mV. Only 21 of the 30 samples ran, and the operating point failed at 125 C in every bench, so the single Nx=8 device was restored at the time.

## What it showed

The pedestal follows the number of independent Q5 draws, so unit devices are the way to average it. At the hold edge B5 falls by 1.55 V, and both Q5's base-emitter capacitance and the opposite side's replica strings on B5 couple that step into the hold node, about 50 mV of common-mode pedestal a side (pedestal bench, schematic circuit). The strings on B5 also leaked about 50 nA a junction at -40 C and slowed acquisition at the slow corner to 4.51 ns (acquire bench, schematic circuit), which led to attempt 2.
