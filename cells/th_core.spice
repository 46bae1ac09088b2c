* th_core switch quad with replica cancellation

.subckt th_core VCC VSS AP AN SAMP HOLD NB HP HN

* base resistors
* 1.30 kohm x 1.2 mA puts B5 1.55 V under A in hold, so Q5 stays reverse biased at -40 C
* 2 um wide, because a 1 um body mismatches by 0.8 % and moves the B5 step of each side
XRBP AP B5P VSS rppd w=2u l=9.8u
XRBN AN B5N VSS rppd w=2u l=9.8u

* switch followers, four Nx=1 units a side
* collector on A keeps Vce at its own Vbe
* fewer units leave a longer self-heating tail from the charging pulse (three units took 4.46 ns
* to acquire at the fast corner); each unit draws its own emitter area, so the hold-edge charge
* of the four averages
XQ5P_1 AP B5P HP VSS npn13G2 Nx=1
XQ5P_2 AP B5P HP VSS npn13G2 Nx=1
XQ5P_3 AP B5P HP VSS npn13G2 Nx=1
XQ5P_4 AP B5P HP VSS npn13G2 Nx=1
XQ5N_1 AN B5N HN VSS npn13G2 Nx=1
XQ5N_2 AN B5N HN VSS npn13G2 Nx=1
XQ5N_3 AN B5N HN VSS npn13G2 Nx=1
XQ5N_4 AN B5N HN VSS npn13G2 Nx=1

* hold capacitors, 1 pF
XCHP HP VSS cap_cmim w=25.8u l=25.8u
XCHN HN VSS cap_cmim w=25.8u l=25.8u

* track devices, two units a side
* npn13G2v, because off in hold it stands off the held level minus the tail, up to 1.75 V
XQ7P_1 HP SAMP TAILP VSS npn13G2v Nx=1 le=1u
XQ7P_2 HP SAMP TAILP VSS npn13G2v Nx=1 le=1u
XQ7N_1 HN SAMP TAILN VSS npn13G2v Nx=1 le=1u
XQ7N_2 HN SAMP TAILN VSS npn13G2v Nx=1 le=1u

* hold devices
* MOS, because it stands off A minus the tail (up to 2.2 V) in track
XQ6P B5P HOLD TAILP VSS sg13_hv_nmos w=40u l=0.45u ng=8
XQ6N B5N HOLD TAILN VSS sg13_hv_nmos w=40u l=0.45u ng=8

* steering tails, 1.2 mA each
* 1.2 mA slews the falling hold by 0.5 V in 0.5 ns
XMTP TAILP NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=12
XMTN TAILN NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=12

* replica strings into the P hold, driven from AN through R_X
* A carries the signal of B5 without its hold step, so the strings add no pedestal
* five in series keep each junction near 0.24 V at 125 C and full scale, which holds their
* conduction, and with it the droop, under 1 mV in 5 ns at 125 C
* The drawn strings carry about 4 fF from each mid-node to VSS in their own cells' metal, which
* makes them track the junctions about 1.3 times as steeply as Q5 does. Five Nx=10 strings and a
* crossed strap in the drawn core (about 3 fF from the string top to each hold, a plate pair
* beside the array, not a device here) balance that over the corners.
* String 6 is a trim string, and its Nx must match TRIM_NX in layout/th_core.py.
* They carry no bias current, so their self-heating is switched off. Left on in the schematic,
* their thermal nodes stalled ngspice's operating point.
XR1P1 TP TP RP1A VSS npn13G2 Nx=10 selft=0
XR1P2 RP1A RP1A RP1B VSS npn13G2 Nx=10 selft=0
XR1P3 RP1B RP1B RP1C VSS npn13G2 Nx=10 selft=0
XR1P4 RP1C RP1C RP1D VSS npn13G2 Nx=10 selft=0
XR1P5 RP1D RP1D HP VSS npn13G2 Nx=10 selft=0
XR2P1 TP TP RP2A VSS npn13G2 Nx=10 selft=0
XR2P2 RP2A RP2A RP2B VSS npn13G2 Nx=10 selft=0
XR2P3 RP2B RP2B RP2C VSS npn13G2 Nx=10 selft=0
XR2P4 RP2C RP2C RP2D VSS npn13G2 Nx=10 selft=0
XR2P5 RP2D RP2D HP VSS npn13G2 Nx=10 selft=0
XR3P1 TP TP RP3A VSS npn13G2 Nx=10 selft=0
XR3P2 RP3A RP3A RP3B VSS npn13G2 Nx=10 selft=0
XR3P3 RP3B RP3B RP3C VSS npn13G2 Nx=10 selft=0
XR3P4 RP3C RP3C RP3D VSS npn13G2 Nx=10 selft=0
XR3P5 RP3D RP3D HP VSS npn13G2 Nx=10 selft=0
XR4P1 TP TP RP4A VSS npn13G2 Nx=10 selft=0
XR4P2 RP4A RP4A RP4B VSS npn13G2 Nx=10 selft=0
XR4P3 RP4B RP4B RP4C VSS npn13G2 Nx=10 selft=0
XR4P4 RP4C RP4C RP4D VSS npn13G2 Nx=10 selft=0
XR4P5 RP4D RP4D HP VSS npn13G2 Nx=10 selft=0
XR5P1 TP TP RP5A VSS npn13G2 Nx=10 selft=0
XR5P2 RP5A RP5A RP5B VSS npn13G2 Nx=10 selft=0
XR5P3 RP5B RP5B RP5C VSS npn13G2 Nx=10 selft=0
XR5P4 RP5C RP5C RP5D VSS npn13G2 Nx=10 selft=0
XR5P5 RP5D RP5D HP VSS npn13G2 Nx=10 selft=0
XR6P1 TP TP RP6A VSS npn13G2 Nx=3 selft=0
XR6P2 RP6A RP6A RP6B VSS npn13G2 Nx=3 selft=0
XR6P3 RP6B RP6B RP6C VSS npn13G2 Nx=3 selft=0
XR6P4 RP6C RP6C RP6D VSS npn13G2 Nx=3 selft=0
XR6P5 RP6D RP6D HP VSS npn13G2 Nx=3 selft=0

* replica strings into the N hold, driven from AP through R_X
XR1N1 TN TN RN1A VSS npn13G2 Nx=10 selft=0
XR1N2 RN1A RN1A RN1B VSS npn13G2 Nx=10 selft=0
XR1N3 RN1B RN1B RN1C VSS npn13G2 Nx=10 selft=0
XR1N4 RN1C RN1C RN1D VSS npn13G2 Nx=10 selft=0
XR1N5 RN1D RN1D HN VSS npn13G2 Nx=10 selft=0
XR2N1 TN TN RN2A VSS npn13G2 Nx=10 selft=0
XR2N2 RN2A RN2A RN2B VSS npn13G2 Nx=10 selft=0
XR2N3 RN2B RN2B RN2C VSS npn13G2 Nx=10 selft=0
XR2N4 RN2C RN2C RN2D VSS npn13G2 Nx=10 selft=0
XR2N5 RN2D RN2D HN VSS npn13G2 Nx=10 selft=0
XR3N1 TN TN RN3A VSS npn13G2 Nx=10 selft=0
XR3N2 RN3A RN3A RN3B VSS npn13G2 Nx=10 selft=0
XR3N3 RN3B RN3B RN3C VSS npn13G2 Nx=10 selft=0
XR3N4 RN3C RN3C RN3D VSS npn13G2 Nx=10 selft=0
XR3N5 RN3D RN3D HN VSS npn13G2 Nx=10 selft=0
XR4N1 TN TN RN4A VSS npn13G2 Nx=10 selft=0
XR4N2 RN4A RN4A RN4B VSS npn13G2 Nx=10 selft=0
XR4N3 RN4B RN4B RN4C VSS npn13G2 Nx=10 selft=0
XR4N4 RN4C RN4C RN4D VSS npn13G2 Nx=10 selft=0
XR4N5 RN4D RN4D HN VSS npn13G2 Nx=10 selft=0
XR5N1 TN TN RN5A VSS npn13G2 Nx=10 selft=0
XR5N2 RN5A RN5A RN5B VSS npn13G2 Nx=10 selft=0
XR5N3 RN5B RN5B RN5C VSS npn13G2 Nx=10 selft=0
XR5N4 RN5C RN5C RN5D VSS npn13G2 Nx=10 selft=0
XR5N5 RN5D RN5D HN VSS npn13G2 Nx=10 selft=0
XR6N1 TN TN RN6A VSS npn13G2 Nx=3 selft=0
XR6N2 RN6A RN6A RN6B VSS npn13G2 Nx=3 selft=0
XR6N3 RN6B RN6B RN6C VSS npn13G2 Nx=3 selft=0
XR6N4 RN6C RN6C RN6D VSS npn13G2 Nx=3 selft=0
XR6N5 RN6D RN6D HN VSS npn13G2 Nx=3 selft=0

* replica delay
* R_X times the strings' top-node capacitance matches R_B times B5's, so the strings and the strap
* see the opposite A as late as Q5 sees its B5. It carries only the strings' leakage.
* rsil, whose resistance rises about 65 % from -40 to 125 C. The strings' leakage-set bias leaves
* them about 110 ppm more quadrature at the cold slow corner than at the hot fast one behind a flat
* rppd, and the rising R_X takes that out.
XRXP AN TP VSS rsil w=0.5u l=49.6u
XRXN AP TN VSS rsil w=0.5u l=49.6u

.ends th_core
