* th_core switch quad with replica cancellation

.subckt th_core VCC VSS AP AN SAMP HOLD NB HP HN

* base resistors
* 1.29 kohm x 1.2 mA puts B5 1.55 V under A in hold, so Q5 stays reverse biased at -40 C
XRBP AP B5P VSS rppd w=1u l=4.79u
XRBN AN B5N VSS rppd w=1u l=4.79u

* switch followers
* collector on A keeps Vce at its own Vbe
* Nx=8 spreads the heat of each charging pulse, so the thermal tail stays small at 4 ns
XQ5P AP B5P HP VSS npn13G2 Nx=8
XQ5N AN B5N HN VSS npn13G2 Nx=8

* hold capacitors, 1 pF
XCHP HP VSS cap_cmim w=25.8u l=25.8u
XCHN HN VSS cap_cmim w=25.8u l=25.8u

* track devices
* npn13G2v, because off in hold it stands off the held level minus the tail, up to 1.75 V
XQ7P HP SAMP TAILP VSS npn13G2v Nx=2 le=1u
XQ7N HN SAMP TAILN VSS npn13G2v Nx=2 le=1u

* hold devices
* MOS, because it stands off A minus the tail (up to 2.2 V) in track
XQ6P B5P HOLD TAILP VSS sg13_hv_nmos w=40u l=0.45u ng=8
XQ6N B5N HOLD TAILN VSS sg13_hv_nmos w=40u l=0.45u ng=8

* steering tails, 1.2 mA each
* 1.2 mA slews the falling hold by 0.5 V in 0.5 ns
XMTP TAILP NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=12
XMTN TAILN NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=12

* replica strings into the P hold, driven from B5N
* four in series keep each junction near 0.35 V in track, so the strings draw no current that
* would load B5 through R_B; six Nx=10 strings give the null against Q5 at typical
* The replicas carry no current, so their self-heating is switched off. Left on, their thermal
* nodes stall ngspice's operating point.
XR1P1 B5N B5N RP1A VSS npn13G2 Nx=10 selft=0
XR1P2 RP1A RP1A RP1B VSS npn13G2 Nx=10 selft=0
XR1P3 RP1B RP1B RP1C VSS npn13G2 Nx=10 selft=0
XR1P4 RP1C RP1C HP VSS npn13G2 Nx=10 selft=0
XR2P1 B5N B5N RP2A VSS npn13G2 Nx=10 selft=0
XR2P2 RP2A RP2A RP2B VSS npn13G2 Nx=10 selft=0
XR2P3 RP2B RP2B RP2C VSS npn13G2 Nx=10 selft=0
XR2P4 RP2C RP2C HP VSS npn13G2 Nx=10 selft=0
XR3P1 B5N B5N RP3A VSS npn13G2 Nx=10 selft=0
XR3P2 RP3A RP3A RP3B VSS npn13G2 Nx=10 selft=0
XR3P3 RP3B RP3B RP3C VSS npn13G2 Nx=10 selft=0
XR3P4 RP3C RP3C HP VSS npn13G2 Nx=10 selft=0
XR4P1 B5N B5N RP4A VSS npn13G2 Nx=10 selft=0
XR4P2 RP4A RP4A RP4B VSS npn13G2 Nx=10 selft=0
XR4P3 RP4B RP4B RP4C VSS npn13G2 Nx=10 selft=0
XR4P4 RP4C RP4C HP VSS npn13G2 Nx=10 selft=0
XR5P1 B5N B5N RP5A VSS npn13G2 Nx=10 selft=0
XR5P2 RP5A RP5A RP5B VSS npn13G2 Nx=10 selft=0
XR5P3 RP5B RP5B RP5C VSS npn13G2 Nx=10 selft=0
XR5P4 RP5C RP5C HP VSS npn13G2 Nx=10 selft=0
XR6P1 B5N B5N RP6A VSS npn13G2 Nx=10 selft=0
XR6P2 RP6A RP6A RP6B VSS npn13G2 Nx=10 selft=0
XR6P3 RP6B RP6B RP6C VSS npn13G2 Nx=10 selft=0
XR6P4 RP6C RP6C HP VSS npn13G2 Nx=10 selft=0
* replica strings into the N hold, driven from B5P
XR1N1 B5P B5P RN1A VSS npn13G2 Nx=10 selft=0
XR1N2 RN1A RN1A RN1B VSS npn13G2 Nx=10 selft=0
XR1N3 RN1B RN1B RN1C VSS npn13G2 Nx=10 selft=0
XR1N4 RN1C RN1C HN VSS npn13G2 Nx=10 selft=0
XR2N1 B5P B5P RN2A VSS npn13G2 Nx=10 selft=0
XR2N2 RN2A RN2A RN2B VSS npn13G2 Nx=10 selft=0
XR2N3 RN2B RN2B RN2C VSS npn13G2 Nx=10 selft=0
XR2N4 RN2C RN2C HN VSS npn13G2 Nx=10 selft=0
XR3N1 B5P B5P RN3A VSS npn13G2 Nx=10 selft=0
XR3N2 RN3A RN3A RN3B VSS npn13G2 Nx=10 selft=0
XR3N3 RN3B RN3B RN3C VSS npn13G2 Nx=10 selft=0
XR3N4 RN3C RN3C HN VSS npn13G2 Nx=10 selft=0
XR4N1 B5P B5P RN4A VSS npn13G2 Nx=10 selft=0
XR4N2 RN4A RN4A RN4B VSS npn13G2 Nx=10 selft=0
XR4N3 RN4B RN4B RN4C VSS npn13G2 Nx=10 selft=0
XR4N4 RN4C RN4C HN VSS npn13G2 Nx=10 selft=0
XR5N1 B5P B5P RN5A VSS npn13G2 Nx=10 selft=0
XR5N2 RN5A RN5A RN5B VSS npn13G2 Nx=10 selft=0
XR5N3 RN5B RN5B RN5C VSS npn13G2 Nx=10 selft=0
XR5N4 RN5C RN5C HN VSS npn13G2 Nx=10 selft=0
XR6N1 B5P B5P RN6A VSS npn13G2 Nx=10 selft=0
XR6N2 RN6A RN6A RN6B VSS npn13G2 Nx=10 selft=0
XR6N3 RN6B RN6B RN6C VSS npn13G2 Nx=10 selft=0
XR6N4 RN6C RN6C HN VSS npn13G2 Nx=10 selft=0

.ends th_core
