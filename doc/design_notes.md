# Design notes

Each note records a design failure met while the circuit was built: what failed, the cause and the fix. Figures come from the transistor schematic at the typical corner unless a note says otherwise. Runs made with stand-ins for blocks that were not yet written say so.

## Departures from the plan

The first cut keeps the plan's five blocks, ports and signal path. Where the sizes or devices differ, the reason is a failure recorded below or one of these choices:

| block | plan | built | reason |
|---|---|---|---|
| th_inbuf | 2.5 mA tails, 520 ohm, 260 ohm loads | 4.5 mA, 300 ohm, 150 ohm | the hold capacitor charges through the load |
| th_inbuf | offset sources into node A | into the pair collectors, with clamp diodes | HD3 of the buffer |
| th_core | Rs of about 300 ohm | none | track time constant |
| th_core | I_sw 0.8 mA, R_B 1.25 kohm (1.0 V) | 1.2 mA, 1.30 kohm (1.55 V), 2 um wide | reverse bias of the off Q5 at -40 C, slewing, mismatch of the B5 step |
| th_core | Q5 Nx=1 | four Nx=1 units a side | thermal tail |
| th_core | replicas 3 x 3 from B5 | seven strings of five Nx=10 junctions and one trim string of five Nx=5 junctions a side, from the opposite A | hold-edge charge, string conduction at 125 C, null on the extracted core |
| th_core | Q7 npn13G2 | two npn13G2v Nx=1 units a side | Vce in hold |
| th_clkshift | pMOS or npn input pair | thin-oxide nMOS pair with hv cascodes, a reference gate that defaults to track, a level diode for SAMP and a MOS follower for HOLD | headroom at 3.1 V, a stopped clock driver, edge order |
| th_outbuf | split followers | eight Nx=8 devices a side, collectors on an npn13G2v rail | thermal tail |

## Replica strings of three loaded B5 in track

The acquire bench (with an ideal-source stand-in for th_inbuf) showed a differential error of 3 mV at 4 ns that decayed over about 20 ns. The error sat across R_B: the replica strings of three junctions ran at up to 0.55 V a junction in track and drew about 1 uA from the opposite B5 through R_B. The strings then got four junctions, which kept each near 0.35 V in the steady track state, and later moved to node A (see below).

## Feedthrough null moved with every change of Q5

The null is set by the ratio of the replica network to Q5's base-emitter capacitance, less the substrate capacitance of the mid-nodes. Three strings of three Nx=3 devices nulled an Nx=2 Q5 (99 dB at tt with ideal drive). Four strings of four needed an effective Nx of 7.7 against an Nx=4 Q5. The first cut had an Nx=8 Q5 and six strings of four Nx=10 devices, driven from B5. A sweep of the string count at the typical corner (feedthrough bench, whole circuit) gave 90.3 dB for six strings, 75.8 dB with a seventh Nx=1 string and 68.5 dB with a seventh Nx=2 string. That sweep ran before the simulator options below were settled. With them the replica mid-nodes start from other DC levels, and the same six strings read 78.6 dB at tt, 77.5 dB at slow and 79.9 dB at fast.

## Reversed replica strings did not cancel

Turning the strings round (emitter toward B5) takes their collector-substrate capacitance off B5 and reverse biases them in track. With five junctions in series the mid-node substrate capacitance formed a ladder that attenuated the coupling so much that six to eight Nx=10 strings gave only 45 to 51 dB. The strings keep the base toward B5.

## Q7 exceeded 1.5 V in hold

With Q7 an npn13G2, the record bench showed 1.65 V collector-emitter in the steady hold and 1.96 V at the track edge. Off in hold, Q7 stands off the held level minus a tail that follows B5, which the 1.55 V drop of R_B pushes low. Q7 is now an npn13G2v (2.0 V limit), printed as `vce_max_hv_v`.

## HOLD edge too slow, tail lost both devices

HOLD was first driven through a level diode, like SAMP. The Q6 gates made it rise in about 1 ns, so SAMP fell before HOLD rose and the tail collapsed to 0.4 V, which put Q7 at 1.96 V. HOLD is now driven by an sg13_hv_nmos source follower with a weak 0.4 mA sink. It rises fast at the hold edge and falls slowly at the track edge, so Q6 and Q7 overlap in both transitions.

## Clock shifter tail in triode at the slow corner

With 20 um thin-oxide pair devices and 20 um cascodes, the clock shifter's tail sat at 0.08 V at the slow corner and the swing collapsed. The pair is 60 um and the cascodes 80 um wide. The cascode gate sits 1.6 V under VCC so that the thin-oxide pair keeps its drain headroom at both supply ends.

## Acquisition time constant

With the plan's 300 ohm series resistor and 260 ohm loads the track time constant was about 0.5 ns and the first full-circuit step took 8.4 ns to settle within 0.5 mV. The hold capacitor charges through the buffer load, because Q5's collector and base both return to node A. The series resistor is gone, the loads are 150 ohm (degeneration 300 ohm, tails 4.5 mA) and the steering tails carry 1.2 mA, with R_B at 1.29 kohm.

## Thermal tails at 4 ns

After the time constant was fixed, a falling step still left 0.6 to 0.8 mV at 4 ns. Runs with self-heating switched off one block at a time showed that the output followers (four Nx=4 devices a side) gave about 0.45 mV and Q5 (Nx=4) about 0.35 mV, while the input pair and Q7 gave nothing measurable. The followers are now eight Nx=8 devices a side, and Q5 went to Nx=8 (later four Nx=1 units, see below).

## Offset sources at node A raised the third harmonic

With the sg13_hv_pmos offset sources on node A, the buffer's HD3 was -56.6 dBc at tt, because at the output crest they keep only 0.35 V. They now feed the pair collectors, where they stay saturated, and HD3 is -67.8 dBc. Beyond about 1.6 times full scale a cascode turns off and the source would pull the pair collector up, so an Nx=1 clamp diode per side holds it one Vbe above the base.

## Operating point failed at some corners

ngspice's operating point of the whole circuit failed at many corners and conditions with "The temperature limiting function received NaN" in the kit's HBT self-heating models. Which option set converged changed from corner to corner without a pattern. These measures together made every bench converge:

- The harness takes the operating point from ngspice's `optran` pseudo-transient (supplies ramped over 50 ns, 300 ns in all) in place of Newton's method, gmin stepping and source stepping. A 200 ns run with a 20 ns ramp still failed at the slow corner at 125 C.
- Self-heating is switched off in the devices that carry no current (the replica devices and the buffer's clamp diodes).
- `benches/nodeset.inc`, written by `scripts/nodesets.py` from the tt operating point, gives a guess for every block node, and the harness adds the output nodes. Without a guess for VOUTP and VOUTN the output followers start with 2 V across their junctions.
- Every bench starts at mid-scale with the clock in track.
- Every run sets `gmin=1e-10 rshunt=1e12 noopiter`. The shunt puts 1 Tohm from every node to ground. It carries a few picoamps, but that sets the DC level of the replica mid-nodes in place of junction leakage. A 10 Gohm shunt biased the replica strings forward and slowed acquisition at tt from 3.4 ns to 14.8 ns, so it was not kept.

## Off junctions read forward at the clock edges

The stress bench first judged the off Q5 and Q7 from 0.3 ns after each clock input edge and read 0.22 to 0.32 V forward. That window still held the switching transient, because the clock shifter delays SAMP and HOLD by about 0.3 ns and SAMP falls over another 0.5 ns. From 1 ns after the edge the steady hold state shows both devices reverse biased at every corner (Q7 by 0.11 V at the fast corner), and the window now starts there.

## Reference loop probe read a false peak

An early loop-gain probe in the bias_loop bench had the sign of the current-injection ratio wrong and showed a peak above 100 MHz. The formula was checked on a loop with a known gain of 3, and the 3 pF capacitor added for the false peak was removed.

## Pedestal mismatch far over its limit

With a single Nx=8 Q5 a side, the pedestal's mean plus 3 sigma came to about four times its limit over the 30 mismatch samples. The cause is the kit's mismatch model, which draws the area of every npn13G2 instance with a 10 % sigma whatever its size, so a single Q5 turns a tenth of its base-emitter coupling into a differential step. The fix is a Q5 of unit devices, whose draws average. `doc/attempts/pedestal_1.md` gives the figures of both runs and why the first unit split was not kept.

## Acquisition over 4 ns at the slow corner

With the wcs rppd loads and hold capacitors at -40 C, a full-scale step takes 4.51 ns to settle within 0.5 mV (3.41 ns at tt). One attempt raised the steering tails to 1.5 mA (R_B 1.03 kohm, buffer cascodes 2.5 mA, offset sources 2.0 mA): the slow corner came to 4.02 ns and tt to 3.12 ns, for 2 mW more at tt, but the operating point then failed at the fast corner in the acquire, record and feedthrough benches (before the pseudo-transient operating point below), so the change was not kept. The row stays open.

## Input buffer on its own

The `inbuf` design bench loads th_inbuf with a stand-in of the core in track (four Nx=1 followers, a 1.30 kohm base resistor, 1 pF hold and a 1.2 mA sink a side) and takes its bias from th_bias. `signoff sim signoff/shroudhold.toml inbuf --corner tt,slow,fast` on the schematic gives:

| figure | tt | slow | fast |
|---|---|---|---|
| HD3 at full scale, 10.9375 MHz (dBc) | -68.5 | -71.2 | -65.3 |
| gain | 1.004 | 1.020 | 0.983 |
| node A level (V) | 2.684 | 2.503 | 2.867 |
| -3 dB bandwidth into the load (MHz) | 641 | 548 | 746 |
| thermal error 4 ns after a full-scale step (mV) | -0.050 | -0.086 | -0.022 |
| supply current including the stand-in (mA) | 11.6 | 10.4 | 12.9 |

The third harmonic at the fast corner is 0.7 dB short of the plan's -66 dBc, because the thermal voltage is higher at 125 C. The whole record still shows more than 62 dB SFDR there.

## Replica strings on B5 slowed acquisition when cold

At the slow corner a full-scale step took 4.51 ns to settle within 0.5 mV. The replica strings were driven from the opposite B5, and at -40 C each junction sat near 0.66 V in track and leaked about 50 nA. Through R_B that left about 0.4 mV on B5, which settled with the mid-nodes long after the step. The strings now hang from the opposite node A, whose 150 ohm load takes their current, and A carries no hold step. The same step settles in 2.95 ns at the slow corner on the schematic.

## Four-junction strings on A conducted at 125 C

Driven from A, the strings sit at about Vbe plus the signal in both phases. With four junctions each junction reached about 0.3 V at 125 C and full scale, and the droop over 5 ns came to 1.01 mV at the fast corner and 1.15 mV at the slow corner run at 125 C. Five junctions a string hold each near 0.24 V, and the worst droop fell to 0.79 mV (tt at 125 C, schematic).

## Q5 from unit devices and its thermal tail

The kit draws every npn13G2 instance's area with a 10 % sigma whatever its Nx, so Q5 is built from repeated Nx=1 units whose draws average. Fewer units leave a larger self-heating tail from the charging pulse. With four Q7 units a side, the acquire bench (schematic) gave 11.7, 6.8 and 4.8 ns at tt for one, two and three Q5 units. With the two Q7 units that were kept, three Q5 units acquire in 2.46 ns at tt but 4.46 ns at the fast corner, and four units in 2.52, 2.95 and 2.14 ns at tt, slow and fast, so Q5 has four units.

## Four Q7 units slowed the fast corner

Q7 built from four npn13G2v Nx=1 units a side made the falling step at the fast corner take 4.27 to 4.79 ns (acquire bench, schematic, with four-junction and five-junction strings), against 2.16 ns with two units. Q7 has two units.

## Mismatch samples failed their operating point

With the unit devices, 6 of 30 samples of the pedestal run at tt stopped with "Transient op failed, timestep too small", and in each the reference nodes ran to about -2.5 V before the failure. Skipping gmin and source stepping still failed 9 of 30. The pseudo-transient now skips both and takes 1 ns steps (`optran 1 0 0 1n 300n 50n`), and 30 of 30 samples run at every corner.

## Replica null on the extracted core

Five strings nulled the schematic (68.0 dB at tt), but the first extracted core gave only 51.8 dB with them. With seven strings and a trim string of Nx=5 the extracted core read 71.5, 64.9 and 66.6 dB at tt, slow and fast (whole IP), and the slow corner wanted less replica capacitance while the fast one wanted more. The feedthrough post now prints the residual's in-phase and quadrature parts, and those runs read -57, -500 and +444 ppm in phase and -260, -265 and -145 ppm in quadrature.

The in-phase spread has two causes. First, each replica mid-node carries about 4.1 fF to VSS in its two cells' own metal: a Magic extraction of a lone Nx=10 npn13G2 cell gives 1.88 fF from its emitter metal and 2.18 fF from its base and collector bars to the substrate, while the drawn straps add 0.3 fF at most (`scripts/midnodes.py`, printed by `make core`). Against the 23 fF of an Nx=10 junction near 0.2 V, those shunts make a string's coupling grow about 1.33 times as fast as its junctions over process (a ladder of five junctions and four shunts, worked by hand), while the kit moves every junction capacitance by about ±16 % between the wcs and bcs models. Second, about 1.4 fF more of fixed coupling reaches each hold from its own A than from the opposite A, inside the Q5 cells and their stubs. A fixed crossed coupling from the opposite side fixes both. It lets fewer junction strings carry the tracking part of Q5's coupling while fixed metal cancels fixed metal. Two knobs then set the null: the trim string's Nx sets the level at tt, and the strap's length sets the slope from slow to fast. On copies of the extracted netlist, one Nx=10 string moved the in-phase part by 1,262, 1,410 and 1,096 ppm at tt, slow and fast, and 1 fF of crossed coupling moved it by 741, 694 and 791 ppm. Both equations balance at 5.5 strings and about 3.3 fF.

The quadrature part comes from B5's delay. Q5 sees its A through R_B and B5's capacitance (B5 lags A by 150 ps at tt), while the strings saw the opposite A at once. R_X from the opposite A to a top track of each side's strings delays them in the same way.

The attempts on the drawn core are listed below (whole IP, `signoff sim signoff/shroudhold.toml feedthrough --corner tt,slow,fast`, extracted core, attenuation in dB with the in-phase and quadrature parts in ppm). Attempts 1 to 3 ran with the 300 ns pseudo-transient operating point of the time, and attempts 4 to 6 with the settled one described in the next note.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | five Nx=10 strings and a trim string of Nx=5, a 6 um strap from the opposite A, R_X an rppd of 1 x 5 um | 77.5 (+90, +100) | 73.5 (+44, +207) | 72.8 (+175, +148) |
| 2 | trim Nx=3, strap 7.1 um, R_X 3 um | 83.7 (-38, -53) | 87.5 (-42, +8) | 90.7 (-7, +29) |
| 3 | strap 7.0 um, R_X 3.2 um | 87.6 (-6, -41) | 91.5 (-11, +24) | 86.6 (+27, +38) |
| 4 | strings settled, strap moved from the opposite A onto the string top, R_X 2.4 um | 75.8 (-162, -21) | 75.2 (-155, +77) | 75.9 (-157, -36) |
| 5 | R_X an rsil of 0.5 x 49.6 um, strap 6.9 um | 82.9 (-67, -26) | 82.5 (-73, +19) | 86.2 (-49, +4) |
| 6 | strap 6.7 um | 90.2 (-9, -30) | 92.3 (-19, +15) | 97.7 (+13, -1) |
| 7 | the trim string's cells abutted, strap 6.4 um | 89.8 (-14, -29) | 89.4 (-30, +16) | 95.7 (+16, 0) |

Attempt 7 is the drawn core: five Nx=10 strings and one trim string of Nx=3 a side, 2.6 fF from each string top onto its hold and 1.4 fF from the opposite A, and R_X an rsil of 0.5 by 49.6 um. With the strap on the string top, the delayed part of the replica network is less steep over process than the strings alone. An rppd R_X still left 113 ppm between the cold slow corner and the hot fast one (attempt 4). rsil rises about 65 % from -40 to 125 C, so its delay grows where the strings need more and shrinks where they need less, and attempt 5 held the quadrature within 26 ppm. Abutting the trim string's cells brought its mid-nodes' wiring from 1.16 fF to 0.31 fF. Its coupling rose with the smaller shunts and moved the in-phase part by about -90 ppm at every corner, so the strap was shortened by 0.3 um (attempt 7). The stretch row `feedthrough_70` and the design goal of 75 dB are met at every corner on the extracted core from attempt 2 on. The runs of `make corners`, `make core` and `make tracking` in `doc/results/` are of attempt 7.

## R_X's tap shorted A to VSS

With R_X shortened to 3 um, the Metal2 riser that taps the opposite A moved with R_X's far end onto the grounded Metal2 line between the row's dummy and its last Q5 unit, and signoff's LVS reported AP and AN shorted to the substrate. The tap now stands at a fixed place clear of that line, and a Metal1 strap reaches from it to R_X's end, whatever R_X's length.

## Replica strings settled on leakage

The strings' mid-nodes float between junctions, and their DC level is set by the junctions' own currents and the collector-substrate leakage of each cell. In the kit's models that state takes microseconds to reach, tens of microseconds at -40 C, while the benches took their operating point from a 300 ns pseudo-transient and then ran 150 ns. With the null near 30 ppm the unsettled state mattered. On the drawn core of attempt 3 above, a longer pseudo-transient moved the whole IP's feedthrough at tt from 87.6 dB to 85.6 dB (50 us) and at fast from 86.6 dB to 83.0 dB (5 us), and the first junction of a string from 0.32 V to 0.41 V. A 5 us run at slow still differed from a 20 us one by 0.08 V on that junction, and after 50 us the first junction came within 2 mV of the DC solution of the model's hold run. At 125 C the strings settle within 5 us. The step of the pseudo-transient had to come down for it to converge everywhere: 10 ns steps failed at fast and at tt at -40 C, and 2 ns steps failed at tt at 125 C ("timestep too small"). `benches/settle.inc` holds the operating point of the feedthrough benches (`feedthrough`, `feedthrough_5mhz`, `core_feedthrough` and the model's full-scale block run): 50 us in 5 ns steps, or 5 us in 1 ns steps above 100 C. The other benches keep the harness's 300 ns pseudo-transient. With the longer one they took about half as long again (pedestal samples), and it failed in the droop bench at tt at -40 C and 125 C and in the stress bench at slow at 3.5 V with 10 ns steps, while their figures do not resolve the strings' bias.

The same state separated the model from the transistors. The model's hold runs find their operating point by Newton's method, which lands on the settled state, so before the benches settled the model read 83.6 dB at tt against 87.6 dB on transistors. Pinning the strings' mid-nodes of the model's hold run to the bench's levels through 1 H inductors gave 87.1 dB, which placed the whole difference in the strings' bias. An attempt to take the model's hold runs at the level reached after the hold step moved the model's in-phase part the wrong way, because the bench's window averages the droop back to the tracked level, so it was not kept.

## Model feedthrough at a null near 30 ppm

With the strings settled, the model's small-signal couplings read 87.2, 109.1 and 84.7 dB at tt, slow and fast against 90.2, 92.3 and 97.7 dB on transistors (attempt 6 of the replica null), so the model row failed at every corner. Runs of the whole IP at a quarter of full scale (`amp=0.0625` on copies of the feedthrough deck) read +17 and -29 ppm at tt, -3 and +4 ppm at slow and +24 and -23 ppm at fast, in phase and in quadrature. Against full scale that is a shift of about -26, -16 and -11 ppm in phase, so part of the residual comes from the junctions' capacitance changing over the 1 Vpp swing, which a small-signal model cannot see. A first full-scale block run drove both A nodes from ideal sources and read 5 dB away from the whole IP at tt. The core alone, driven through 150 ohm as in `core_feedthrough`, agreed with the whole IP within 0.2 dB at every corner, because an ideal drive hides the core's edge currents from A and leaves the strings in another state. A second block run that drove A through the buffer's measured output resistance but took NB, PB and VCAS from ideal sources still read 4.8 dB away at tt. Taking that run's held H against A still left the fast corner at 3.02 dB. The model now adds one full-scale block run, `swing`, which is the core's own feedthrough bench: the core with its reference, clock shifter and output followers, clocked into hold while both A nodes swing at full scale through 150 ohm from VCC - 0.42 V, read at the outputs. The model carries the difference between it and the small-signal couplings at the tone as a fixed capacitance `c_swing_f`. The small-signal couplings still give the shape of the curve over frequency. In CI's `signoff run` of the final core the model then agreed with the transistors within 0.28, 0.46 and 0.71 dB at tt, slow and fast.

## Model's operating points at the fast corner

With the redrawn core, Newton's method failed the model's track and hold runs at the fast corner ("Transient op failed, timestep too small", trouble in the clock shifter's SAMP diode), and it failed with the previous core and the previous clock shifter too once their levels came from the new track run. A pseudo-transient operating point cannot be used before an ac analysis (see "Small-signal runs after the pseudo-transient operating point"). Each small-signal run of the model now runs twice: a first run of the same circuit settles it with `benches/settle.inc` and prints every node, and those voltages become nodesets for the second run, whose Newton's method then converges from them at every corner. A second run that falls back to the pseudo-transient is refused.

## SAMP sink headroom under mismatch

In the first 30-sample feedthrough run at slow, one sample read the SAMP sink's headroom at 0.2457 V against the project's 0.25 V rule (nominal 0.3117 V), so its figure was void. SAMP's low level is VCC less the load's drop and the level diode, and the load was an rppd of 1 by 4 um, whose sheet, width and length the kit draws apart (and with a mean of one sigma, see the tool notes). Both clock shifter loads are now 2 by 8.23 um, the same 1.1 kohm with half the relative sigma, and the nominal headroom at slow reads 0.3094 V.

## Pedestal mismatch

The 30-sample run of `make mc` on the extracted core of attempt 2 is given in `doc/attempts/pedestal_2.md`. The same run on the core before its trim string read 1.41, 1.32 and 1.40 mV. Its added instances draw the later samples differently, and the two runs show the spread of a sigma taken from 30 samples. On the redrawn replica array of the present core (five strings a side, R_X and the crossed straps, with the clock shifter's 2 um loads) the same run reads sigmas of 1.37, 1.22 and 1.37 mV and means within 0.06 mV of zero, so mean minus 3 sigma reaches -4.18 mV at fast. With the watchdog in th_clkshift, whose instances come before the core in the netlist and so change the draws of every later instance, the same run reads sigmas of 1.35, 1.22 and 1.39 mV and means of -0.27, -0.22 and -0.26 mV, so mean minus 3 sigma reaches -4.44 mV at fast, while the nominal pedestal at tt moved by 3 uV. `make pedestal-budget` on the present core accounts for 1.16 mV of it at tt (below), so about 0.7 mV in root sum of squares is not traced to a device group. R_X, new on this core, has no group in the budget.

The hold edge itself sets most of it. At tt the hold node rises about 77 mV in common mode at the hold edge, because SAMP falls before HOLD has turned Q6 on, the shared tail follows SAMP down by about 0.4 V and loses headroom, and Q5's emitter current decays while B5 is still high. `make pedestal-budget` perturbs one device group at a time by the kit's own mismatch sigma (tt, schematic core) and gives this budget for the present core:

| group | step per instance | pedestal shift (mV) | instances | sigma share (mV) |
|---|---|---|---|---|
| one Q5 unit | +10 % of its area | -0.327 | 8 | 0.93 |
| one Q7 unit | +10 % of its area | +0.322 | 4 | 0.64 |
| Q6 of one side | +1.65 mV of threshold | +0.106 | 2 | 0.15 |
| Q6 of one side | +3 nm of length | +0.401 | 2 | 0.57 |
| R_B of one side | +0.38 % of its body | +0.065 | 2 | 0.09 |
| one output follower | +10 % of the area of its eight units | -0.146 | 2 | 0.07 |
| one replica junction | +10 % of its area | -0.002 | 80 | 0.02 |

The shares add to 1.28 mV in root sum of squares. The kit draws Q6's length once for the whole ng=8 instance of the schematic, while the extracted core holds eight single-finger devices that draw their lengths apart, which divides that share by the square root of 8 there. Dividing that share by the square root of 8 by hand brings the budget to about 1.16 mV, against the 1.37 mV that the 30 samples of `make mc` at tt gave on the extracted core. On the core before its replica array was redrawn the same budget came to about 1.15 mV and matched the 1.155 mV of its samples. Q5's share is its base-emitter depletion charge from the 1.55 V B5 step, which the off Q5 needs to stay reverse biased at -40 C, so four units set a floor of 0.93 mV of sigma (3 sigma 2.8 mV) before anything else. The target was added with the present core, so the first cut has no budget from it. Its pedestal sigma was 1.46 mV at tt over 21 samples (attempt 1).

Three attempts were made on the row, and each is recorded with its figures in `doc/attempts/pedestal_1.md`, `pedestal_2.md` and `pedestal_3.md`, the third with the floor. The row stays open at its best figure.

## Small-signal runs after the pseudo-transient operating point

The first block runs of the model took their operating point from the harness's supply-ramp pseudo-transient (`optran`). Every ac analysis after it came out wrong. In the model's track run at tt (extracted core) the buffer's small-signal gain read 0.17 against a static slope of 1.015, and the first `.noise` bench read a track gain of 0.89 against 1.01 at tt. The same deck without `optran` gave the right gain at tt, slow and fast. A second operating point after `optran` in the same run failed outright ("Transient op failed, timestep too small"). The cause is inside ngspice 45, which appears to keep state of the pseudo-transient into the later analysis. The model's decks now take the reference's levels (NB, PB, VCAS) from a run of th_bias alone and find their operating points by Newton's method, and the noise bench includes the whole IP without the harness's `optran` (`benches/circuit.inc`). Transient benches keep `optran`, because a transient alone is not affected.

## Operating points of the model's hold runs at the fast corner

The hold runs of the model first drove each port of the core in turn within one ngspice run. At the fast corner the third ac analysis and the full-scale operating points failed with NaN in every node ("The temperature limiting function received NaN"), while the first operating point of the same circuit converged. Each analysis now has a deck of its own, and the full-scale levels are reached by a dc sweep of one control voltage that carries the solution out from mid-scale. An isolated rppd driven by its own 1 V source made the noise deck's operating point fail at the fast corner in the same way, so R_B's resistance is now taken in the device-level junction deck. With the degeneration fault applied, the hold-edge transient failed its operating point at the fast corner, so that deck (a transient only) takes the pseudo-transient operating point.

## Clock stopped in hold

Before the watchdog, with the clock stopped in hold (CLK low, CLKB high) the hold nodes lose the output followers' base current, about 1.3 uA a side, and droop until Q5 conducts from its lowered base. Q5 then stood off up to 1.92 V at tt, 1.97 V at slow and 1.70 V at fast (`stopped_hold` bench, read from 1.5 to 2 us), against the 1.5 V rating. Three attempts were made on the row before the watchdog.

1. The clock shifter got a reference gate that outvotes both clock inputs when both are low, so a clock driver that stops low leaves the switch in track. The `stopped_low` row reads 1.08 to 1.20 V, but a clock stopped in hold is unchanged.
2. A pMOS pull-up on each hold node (in th_outbuf, a 1 um by 1 um mirror from NB sized for about 2.5 uA) outweighs the base current. The stopped hold read 1.16 V at tt, but the hold nodes then rose until the output followers saturated (base-collector 0.72 V forward), Q5's base-emitter junction stood 1.72 V reverse and Q7 reached 1.93 V (`signoff sim` of stopped_hold at tt on a copy of the cells). Not kept.
3. A catch clamp on each hold node, an sg13_hv_nmos follower from VCC whose gate sits at 0.645 VCC on an rppd divider, set to hold H above about VCC - 1.85 V. At the slow corner the stopped hold fell from 1.97 V to 1.77 V and the record was unchanged (SFDR 72.04 dB), from `signoff sim` of stopped_hold and record on a copy of the cells with the extracted core. Not kept, because it does not reach 1.5 V.

Q5 stays under 1.5 V only while the hold node stays above the crest of node A less 1.5 V, which is VCC - 1.85 V. In normal operation the hold node comes down to A's trough less Q5's Vbe, VCC - 1.82 V at 3.1 V and -40 C. A clamp must therefore act within 30 mV of the lowest normal hold level, and a pull-up only moves the stress elsewhere.

The fix is a watchdog in th_clkshift that returns the switch to track when a hold lasts too long. A 10 uA PB current charges a 74 fF cap_cmim while CLK is low, and CLK discharges it. A comparator trips when the ramp passes 1.2 V, a PB current in a 59.8 kohm rppd, so the firing time goes with one rppd and one cap_cmim and moves by 13 to 15 % either side of tt over the corners. The comparator then drives 80 uA into the gate of a steering device XMWX, which carries the CLKB side's current from CB into DA. DA falls and DB rises as in track, while the pair's tail node TC stays where it is. A pMOS clamp from VCG holds that gate about 0.3 V under VCC, which keeps CB near 1.2 V and the thin-oxide pair's drain-source voltage under 0.8 V. The next CLK high resets the ramp and the gate. The comparator's tail runs through a device on WDEN, so WDEN low disables the watchdog, and the feedthrough benches and the model's hold runs hold it low.

In `make corners` (extracted core) the watchdog fires 11.8, 13.6 and 10.3 ns after the falling CLK edge at tt, slow and fast, and Q5 stays at or under 1.44 V from the hold edge on with the sample at A's trough and the 47 MHz input running, so the `stopped_hold` row is met. The sampling rows moved little against the same run without it: acquisition by at most 2 ps, SFDR by at most 0.07 dB, droop by at most 8 uV, and power up by 0.18 to 0.26 mW, the watchdog's own bias currents.

## Watchdog that moved the tail node

The first cut of the watchdog forced track with a fourth gate beside the reference gate, an sg13_hv_nmos from DA to TC whose gate was clamped to steer the tail away from the CLKB side. It needed its drain on DA, because CA sits at 0.40 V in track at the slow corner, under the TC level that cuts the CLKB device off. It fired in 10.5 to 13.5 ns, but it lifted TC by about 0.65 V. NB, the gate line of that tail and of every other sink, rose by about 4 mV while TC was up and was still 2 mV off its level in the first hold after the clock restarted, and the first sample came out 1.0 mV away from the sample taken at the stop, against +0.3 mV for a 40 ns hold with the watchdog off and -0.4 mV for the clock stopped in track for 40 ns (a whole-IP deck on a copy of the cells, schematic core, tt). Steering CB's current into DA instead leaves TC in place, and the same deck read -0.6 mV at tt, -0.7 mV at slow and -0.4 mV at fast.

## Crossings of the ranges

`make crossings` runs the shortest bench of each block at five crossings of the ranges outside the locked corners, and `doc/crossings.md` records its figures. The first run of the crossings took the schematic core, whose replica count is not nulled, and read 47.6 to 51.6 dB of core feedthrough. The crossings configuration now takes the drawn core as the main one does, and every block meets its figures at every crossing.

## Pedestal budget without Q6's length

The first budget, made by hand, perturbed Q6 only by its threshold and added to 1.13 mV, close to the 1.155 mV measured. `make pedestal-budget` then found that the kit also draws every hv nMOS instance's length with a 3 nm sigma, and +3 nm on one Q6 moves the pedestal by 0.39 mV in the schematic, four times its threshold term. The hand budget still came close to the extracted core's sigma, because the extracted core's eight fingers shrink the length term to about 0.19 mV, but it was wrong for the schematic. The target now includes Q6's length as a group of its own. A 30-sample run on the schematic core read 1.57 mV (`signoff sim signoff/shroudhold.toml pedestal --corner tt --schematic`), against 1.155 mV on the extracted core, because the schematic's single ng=8 Q6 draws one length where the extracted core's eight fingers draw eight.

## Crossings at the wrong supply and temperature

Two of the first four crossings ran the passives against the transistors at 3.1 V and -40 C and at 3.5 V and 125 C, and the cold slow corner at 3.5 V was missing. The specification's crossings put the passives against the transistors at 27 C and 3.3 V. The crossings configuration now holds the five crossings, and `make crossings` records them with its command in `doc/crossings.md`.

## Test inputs that git ignored

The crossings test kept its recorded tables in `tests/cases/crossings/*/spec/`, which the project's `.gitignore` drops, because signoff sim leaves its run tables in folders of that name. The tests passed in the working tree and failed on a clean clone. The tables now sit in `tables/` folders.

## CI time of the collector fault

The planted fault that returns Q5's collectors to VCC can only be caught by the collector-emitter row, whose stress bench runs two 300 ns transients at six corner and supply pairs. It raised the planted faults' share of CI from 123 s to 1378 s, and a whole `.ci/run` took 3260 s in `make test`, over the 30-minute aim. With the stress bench's step capped at 50 ps ("Time step of the stress bench" below) the faults take 309 s and a whole `.ci/run` on a clean clone with an empty HOME took 1677 s.

## Two drawings of the core at once

A whole `.ci/run` failed with the planted layout fault top_tracks_unshielded reported as a build failure: its `make layout` exited 1 after 18 s, while the other fault of the core, drawn at the same moment in another copy of the project, built. The kit's PCell library writes each of its preprocessed modules to the temporary folder under a fixed name (`via_stack_code_pre.py` and twelve others), imports it and deletes it, so two drawings that start together delete or rewrite each other's modules and one of them exits. Two clones drawn side by side six times reproduced it once. The drawing scripts now give the library a temporary folder of their own under `build/tmp`, one for each drawing process (`layout/drawing.py`), before it is imported; after that, eight side-by-side drawings of two clones all built, and an strace of one drawing showed no file written outside the checkout.

## Time step of the stress bench

The stress bench, which the collector fault of Q5 reruns at six corner and supply pairs, took about 470 s a run, because `tran 10p 300n` also caps ngspice's step at 10 ps. With the largest step set to 50 ps (`tran 10p 300n 0 50p`), `signoff sim signoff/shroudhold.toml stress` on the extracted core gave, against the 10 ps run: at tt and 3.5 V, vce_max 1.2257 V against 1.2257 V, vce_max_hv 1.7070 V against 1.7107 V, off_reverse 0.1825 V against 0.1820 V, in 152 s against 474 s; at slow and 3.5 V, vce_max 1.2917 V against 1.2919 V, off_reverse 0.1567 V against 0.1560 V, in 168 s against 463 s; at fast and 3.1 V, off_reverse 0.0896 V against 0.0894 V, in 98 s for both supplies. The stress bench now runs with the 50 ps step.

The same change in the pedestal bench (`tran 10p 112n 0 50p`) gave, in `signoff sim signoff/shroudhold.toml pedestal --corner tt --samples 6` on the extracted core, pedestals from -2.5058 to 0.3418 mV against -2.5007 to 0.3434 mV at 10 ps, in 24 s against 68 s. But in `make mc` fast mismatch sample 23 stopped with "Timestep too small" at 70.3 ns in the bias cell's Q1, 0.3 ns after a rising (track) clock edge; why the larger step fails there was not traced. Every sample of the 30 must run, so the pedestal bench keeps its 10 ps step.

With th_inbuf and th_outbuf extracted, `make corners` stopped the stress run at fast and 3.5 V with "Timestep too small" at 270.3 ns in the bias cell's Q1, 0.3 ns after a rising clock edge, as the pedestal's mismatch sample had at 50 ps; the probes up to that time show Q1's Vce steady at 0.649 to 0.650 V, so nothing in the circuit moved. The same deck run on its own with a largest step of 20, 25 and 40 ps ran to the end each time, in 316, 272 and 213 s with four other runs sharing the machine, and its figures agreed within 1.3 mV (vce_max 1.1294, 1.1304 and 1.1288 V, off_reverse 0.0986, 0.0985 and 0.0986 V). Why the 50 ps step fails there was not traced. The stress bench now runs with a 25 ps step, half the step that failed, at a quarter more time than 40 ps.

A first version of the stress deck gave the stop time and the step once as ngspice variables (`set run_step = 50p`). ngspice stores such a value as the number 5E-11 and writes it back in that form, and the 3.1 V run at tt then read off_reverse 0.18337 V against 0.18341 V with the step written out in each `tran` line. The variables are now strings (`set run_step = "50p"`), and the run at tt gives every figure of the written-out deck again, at both supplies.

## Model runs read a value cut by a note

In CI's run of the buffer fault, the model bench failed at the fast corner with "ngspice printed no a_mid_n", although ngspice had printed it. The model's runner sent ngspice's stdout and stderr into one log. stdout is buffered, so a note of the next analysis ("Starting dynamic gmin stepping") reached the file between "a_mid_n" and " = 2.877", and the value could not be read. Which line is cut depends on the byte count of the output before it, so the watchdog's added branch current moved it onto a printed value. The runner now writes stderr to a file of its own and checks both files for errors and for the pseudo-transient fallback.

## Pedestal budget read the wrong corner's row

On a clean clone, which has no run folder, `tests/test_pedestal_budget.py` failed in CI: the script reads the sample count of the last `make mc` from the pedestal row of `doc/results/mc.md`, and it looked for that row at tt. On the redrawn core the row's worst is at fast, so the count was not found. The script now reads the count from the row whatever corner it names, and a test covers a record whose worst lies at another corner.

## Bench order in the configuration did not shorten CI

To bring CI under its aim, the benches of `signoff/shroudhold.toml` were listed longest first. In the next CI run signoff still started them in the order of the specification's rows, so the order had no effect and the two 64-sample records again ended the check. The order was kept, because it groups the benches no worse, and the claim that it sets the schedule was taken out.

## Finger count of the extracted buffers

Magic's extraction writes every MOS finger as a device of its own. Drawn with the schematic's 5 um fingers, th_inbuf's tails, offset sources and cascodes came to 1,440 devices, and the inbuf bench at tt took 622 s on the extracted block against 19 s on the schematic. Both buffers now draw their MOS devices as a few wide fingers: in th_inbuf the tails are 20 fingers of 101.5 um a side, the offset pMOS 8 of 87 um and the cascodes 8 of 140 um; in th_outbuf each follower sink is four fingers of 113 um, and the rail's sinks one of 43 um and two of 43 um. The extracted th_inbuf now holds 33 devices and its bench runs in about the schematic's time.

PSP's drain current at a given gate voltage depends on the finger width: at the gate voltage that NB sets for 5 um fingers, a 100 um nMOS finger carried about 11 % less at tt, 15 % less at slow and 7 % less at fast, and a pMOS finger about 2 % less (signoff sim of the inbuf bench on copies of the cell). The widths were raised so that the currents at tt stay those of the design: th_inbuf's tails from 1,800 to 2,030 um a side (4.5 mA at tt, about 4 % low at slow and 5 % high at fast) and its offset pMOS from 680 to 696 um; th_outbuf's follower sinks from 400 to 452 um and the rail's sinks to 43 and 86 um, which put the block's supply current at -0.4 % of the 5 um-finger schematic at tt, -4.8 % at slow and +4.5 % at fast (signoff sim of the outbuf bench). The cascodes kept their 1,120 um. Each 10 um load resistor of th_inbuf became two 5 um bodies in parallel, so that the two sides' loads interdigitate. The schematics follow the layout. The wider devices add 573 um of gate on NB and 32 um on PB, so the start-up bench, which loads the reference with the landed fan-out, now hangs 175.8 sink units and 36.1 source units of 40 um on them instead of 161.45 and 35.3; its start-up time reads 0.094, 0.168 and 0.105 us at tt, slow and fast against 0.075, 0.153 and 0.105 us before (`signoff sim signoff/shroudhold.toml startup`, limit 2 us). The wide fingers moved th_inbuf's third harmonic from -68.52 to -67.34 dBc at tt on the schematic; the extracted block reads -67.21, -66.33 and -66.75 dBc at tt, slow and fast (signoff run signoff/th_inbuf.toml), against the -60 dBc limit.

## Mid-node script after the shared drawing module

`make core` failed in `scripts/midnodes.py`, which extracts a lone npn13G2 cell to part a mid-node's capacitance between the cells' own metal and the straps: it still built the cell with the core script's drawing class, which had moved into `layout/drawing.py` as `Drawing` when the three block scripts began to share it. The script now builds the lone cell with `Drawing`, and its figures are those of the run before the move (largest wiring on a mid-node 0.31 fF). No test covered the lone-cell extraction, which only `make core` runs.

## Third harmonic near Nyquist after the buffer was drawn

With the three blocks extracted, the stretch row's 64-sample record at 48.4375 MHz reads an SFDR of 59.5, 56.1 and 60.7 dB at tt, slow and fast (`signoff sim signoff/shroudhold.toml record_nyquist`), against 61.9, 60.9 and 60.9 dB in the CI run before the buffers were drawn. The largest spur is the third harmonic at every corner. The record at 10.9375 MHz lost less (SFDR 65.9, 67.5 and 65.3 dB against 66.0, 71.9 and 63.8 dB) and keeps its row. The stretch row gates nothing, and it is missed at tt and slow.

Where it comes from. In the slow corner's run folder, th_inbuf was swapped in the whole IP's netlist and the deck rerun with ngspice: the schematic of the present cell read -56.5 dBc of third harmonic, the cell as it was before it was drawn (5 um fingers) -60.8 dBc, and the extracted block with its wiring capacitors removed -57.6 dBc, so the loss lies in the devices' finger width and not in the wiring. Putting back the 5 um-finger tails alone gave -58.6 dBc, the cascodes alone -58.0 and the offset sources alone -56.9. The buffer's own bench driven at 48.4375 MHz at slow shows the same: -55.9 dBc for the present cell against -61.0 for the 5 um-finger cell (-58.5 against -61.2 at tt, -60.1 against -60.4 at fast). The kit's PSP current at a fixed gate voltage falls with finger width: at the gate voltage of the 5 um-finger NB reference, 200 um of sg13_hv_nmos in fingers of 10, 20, 25, 50 and 100 um carries 2.8, 3.8, 4.7, 8.4 and 11.5 % less than in 5 um fingers at tt, and 4.5, 6.2, 7.3, 11.6 and 15.1 % less at slow (a dc run at 2 V drain). The widths were set for tt, so at slow the tails run about 4 % low, and the wide cascodes hold the pair's collectors 42 mV lower than the 5 um cascodes did.

Attempts, each on the buffer's bench at 48.4375 MHz and slow, with th_bias as a schematic:
1. Wider cascodes, 161, 175 and 200 um fingers: the collectors rose 7, 11 and 17 mV, and the third harmonic grew to -55.6, -55.5 and -55.2 dBc, so the level is not what the cascodes lost.
2. The VCAS replica in th_bias drawn like the buffer's cascodes, one 40 um finger or two of 20 um: the collectors rose 26 and 15 mV at slow, and the third harmonic stayed at -55.9 dBc (and at -58.5 and -60.1 dBc at tt and fast).
3. Tails 4.4 % wider (106 um fingers): -57.5 dBc, and -57.1 dBc with 175 um cascodes. The same cell with the tails as 5 um fingers at the present width reads -62.3 dBc, but at 11.4 mA instead of 10.0 mA; restoring the slow corner's tail current in full with wide fingers would add about 9 % at fast, where the record's power already reads 68.2 mW against 70 mW.

The 5 um cascodes' gain of 2.2 dB at an unchanged width and with no change of current suggests that the wide fingers' own small-signal behaviour at the pair's collectors, not their bias, costs the rest. Not tried yet: fingers of 10 to 25 um, which would take the extracted block from 33 devices to several hundred and slow every whole-IP bench, and an NB or VCAS reference of the buffer's own finger width, which would move the core's 5 um-finger sinks as well.

## Collector fault's operating point with the buffer extracted

The first `.ci/run` on the three extracted blocks failed on the planted fault that returns Q5's collectors to VCC: five of the stress bench's six corner and supply points read 1.65 to 1.69 V against the 1.5 V row, but at slow and 3.5 V the faulted copy stopped in the harness's pseudo-transient operating point ("Transient op failed, timestep too small"), so the vce row errored there and signoff counts the fault as not caught. Rerun on its own, the faulted deck fails the same way in 5 s; it converges with th_inbuf as a schematic, with the extracted th_inbuf's wiring capacitors removed, and with the operating point taken in 0.2 ns or 2 ns steps (400 ns, 100 ns ramp) instead of 1 ns steps, and it fails with a 20 ns ramp, with no ramp, and with `optran 0 0 0` in place of `optran 1 0 0`. A 0.2 ns step moves the unfaulted circuit's operating point by up to 3.3 mV (the clock shifter's node DA, stress bench at tt, slow and fast and 3.5 V), so the pseudo-transient does not end on one point, and changing it would move every figure of this release. The harness keeps its 1 ns step, and the fault stands open in `signoff/pending` as a listed miss until an operating point is found that both circuits reach from any step.

## Output buffer's substrate ring and the rail

The first drawing of th_outbuf closed its substrate ring at the end of the follower row, 144.6 um from the left edge, while the rail's resistor stands at 151 um, right of the sinks. signoff's LVS reported the ports VCC and VSS shorted, on the substrate's net. The ring now closes past the row or past the resistor, whichever reaches further (157.6 um), and LVS matches. Moving the ring's edge back in a copy of the project brought the short back; the path of the short through the extracted substrate was not traced.

## Distance to a substrate tie

The drawing scripts print the largest distance from N+ active to a substrate tie in two forms. The npn13G2 PCell draws a P+ ring around each device that carries no contact of its own, so a distance to any P+ area counts those rings, while a distance to a contacted tie counts only the ties the scripts paint. In the core the two read 5.80 and 58.24 um, in th_inbuf 2.26 and 13.01 um and in th_outbuf 3.66 and 14.27 um (make layout). signoff's DRC, whose deck includes the kit's latch-up rule LU.b, passes all three blocks. The figures gate nothing.

## Time step of the records and the pedestal

With the input buffer extracted the two 64-sample records end CI's critical path. Their largest step was 10 ps, set by `tran 10p 745n`; with `tran 20p 745n` the record at tt on the schematic buffers and the extracted core read SFDR 65.86 dB against 65.96 dB and SNDR 65.82 dB against 65.93 dB, in 212 s against 345 s, and the Nyquist record SFDR 62.01 dB against 61.89 dB, in 280 s against 441 s. Both differences are a tenth of the SFDR's 5.9 dB margin at tt. The pedestal bench at `tran 20p 112n` read -0.0961 mV against -0.0945 mV at tt, in 50 s against 93 s. Its 50 ps step had stopped one mismatch sample with "Timestep too small" (above); at 20 ps, `make mc` on the three extracted blocks ran all 30 samples at each corner.

## Python packages on an externally managed Python

On this machine's system Python, a plain `python3 -m pip install` of the project's packages is refused with "externally-managed-environment": the Python marks itself as managed by the distribution (PEP 668). `.ci/run` runs under `set -e`, so the refusal alone stops CI before `make test`. The cause is the distribution's marker, not the packages. The fix: `.ci/run` tries the plain install first and, only when it is refused, installs the same packages again with `--break-system-packages` (commit a510bfa). In the CI run of a510bfa on a clean clone with an empty HOME the plain install was refused, with pip's PEP 668 note in the log, the fallback installed the packages, and the run went on to exit 0.

## Open items

These were seen in the corner runs of the circuit as it stands (th_inbuf, th_core and th_outbuf extracted) and are not yet fixed. None is a row of the specification, so each is listed here with its figure.

- The on-device base-collector forward voltage reaches 0.304 V at tt and 3.5 V and 0.323 V at slow and 3.5 V (the plan allows 0.3 V, 0.4 V at -40 C; stress bench, `make corners` on the three extracted blocks).
- The replica mid-nodes take their DC level from junction and collector-substrate leakage. Settled at the slow corner, the five junctions of a string sit at 0.55, 0.54, 0.46, -0.05 and -0.60 V in hold (the model's hold run on attempt 3 of the replica null), so the first junction keeps about 0.35 V to conduction against the plan's 0.45 V. The strings' feedthrough cancellation is tuned at that settled state.
- The smallest sink headroom is 0.22 V at the slow corner and 3.1 V (the plan asks 0.25 V).
- A full-scale reversal with a 50 ps edge that arrives at the end of a hold takes Q5 to 1.548 V at the fast corner at -40 C and 3.5 V (droop bench, `make corners` on the three extracted blocks), 48 mV past the 1.5 V rating for about 30 ps. The same bench with th_inbuf and th_outbuf as schematics read 1.560 V, so the extraction does not cause it; on the core before the watchdog it read 1.50 V. That edge slews 10 V/ns a side, where a full-scale 47 MHz sine slews 0.15 V/ns. The vce row, judged in steady clocked operation, reads at most 1.25 V.
- CI's `make test` took 5108 s at commit 12a61e0, over its 30-minute aim. The README ("Set-up and use") gives the time of each stage and where the whole IP's specification check spends it.
- After a clock stopped in hold for 40 ns restarts, the first sample lies 0.43 to 0.71 mV from the sample taken at the stop (watchdog bench, full-scale input held at a fixed level, `make corners` on the three extracted blocks). On a copy of the cells with the schematic core, a 40 ns stop with the watchdog off left +0.2 to +0.4 mV and a 40 ns stop in track -0.3 to -0.4 mV, so a long track by itself accounts for about half of it, through the slow settling of NB after a change of the clock's duty.
- With fast transistors at -40 C and 3.5 V the watchdog fires sooner than at the fast corner, and a 50 MS/s clock at 50 % duty fails there, because the watchdog ends each 10 ns hold before CLK rises. The IP is clocked at 100 MS/s.
- At twice full scale the off switch junctions come 34 mV forward at the fast corner (stress bench, over-range figures, `make corners` on the three extracted blocks; 16 mV before the buffers were drawn). An input clamp is a known later addition.
- On an earlier draft of the core, signoff's DRC passed a 0.20 um Metal1 space between two lines wider than 0.3 um over a 1.2 um run, where the kit's M1.e asks 0.22 um. The present layout does not reproduce it, so nothing stands open under it. The layout script's own figure reads 0.325 um on Metal1 (inside the kit's npn13G2v cell) and at least 0.50 um on Metal2 to 5.
