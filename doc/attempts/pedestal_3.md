# Pedestal, attempt 3: SAMP held until HOLD is on, and the floor

## Change

The clock shifter got a weak SAMP sink and a replica steering pair that lets SAMP fall only after HOLD has turned a Q6-like device on. The aim was to keep the shared tail up through the hold edge and so remove the common-mode hold step behind the Q6 and Q7 sensitivities of attempt 2.

## Figures

The common-mode hold step fell from 77 mV to 5 mV, and the tail stayed near 0.7 V through the edge. The pedestal bench at tt with one device perturbed at a time, as `make pedestal-budget` perturbs them, still read 0.32 mV for +10 % on one Q7 unit and 0.42 mV for +1 % on Q6's width, as without the change. This clock shifter was not kept, so its run cannot be repeated from the present circuit, and its record does not say whether the core was the schematic or the extracted one.

## What it showed

The differential step does not come from the common-mode step. It appears 0.10 to 0.15 ns after the edge, while Q6 and Q7 share the tail and B5 moves by R_B times the shift of Q6's current before Q5 turns off. The pair also latched with both clock inputs stopped low, which the clock shifter must never do.

## Floor

The kit draws every npn13G2 instance's emitter area with a 10 % sigma whatever its Nx. Each Nx=1 Q5 unit moves the pedestal by 0.33 mV for 10 % of its area (`make pedestal-budget`, tt, schematic core), through its base-emitter depletion charge over the 1.55 V B5 step, which keeps the off Q5 reverse biased at -40 C. N units a side therefore give 0.33 x sqrt(2N) mV of sigma. Acquisition within 4 ns at every corner needs N of at least 4: one and two units acquire in 11.7 and 6.8 ns at tt, and three in 4.46 ns at the fast corner (acquire bench, schematic circuit). Four units give 0.93 mV of sigma, 2.8 mV at 3 sigma, from Q5 alone, against the 2 mV limit. A cascode between Q6 and B5 would shield B5 from the HOLD edge, but at 3.1 V B5 falls to about 0.7 V in hold and leaves the cascode no headroom (the run behind this level is not recorded). The best figure, on the present circuit, stands in `signoff/pending`.
