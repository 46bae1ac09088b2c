* th_inbuf degenerated input buffer

.subckt th_inbuf VCC VSS VINP VINN NB PB VCAS AP AN

* input pair, VINP side
* ten Nx=10 devices per side, so a full-scale step leaves a self-heating tail of a few tens of uV
XQ1_1 CP VINP EP VSS npn13G2 Nx=10
XQ1_2 CP VINP EP VSS npn13G2 Nx=10
XQ1_3 CP VINP EP VSS npn13G2 Nx=10
XQ1_4 CP VINP EP VSS npn13G2 Nx=10
XQ1_5 CP VINP EP VSS npn13G2 Nx=10
XQ1_6 CP VINP EP VSS npn13G2 Nx=10
XQ1_7 CP VINP EP VSS npn13G2 Nx=10
XQ1_8 CP VINP EP VSS npn13G2 Nx=10
XQ1_9 CP VINP EP VSS npn13G2 Nx=10
XQ1_10 CP VINP EP VSS npn13G2 Nx=10

* input pair, VINN side
XQ2_1 CN VINN EN VSS npn13G2 Nx=10
XQ2_2 CN VINN EN VSS npn13G2 Nx=10
XQ2_3 CN VINN EN VSS npn13G2 Nx=10
XQ2_4 CN VINN EN VSS npn13G2 Nx=10
XQ2_5 CN VINN EN VSS npn13G2 Nx=10
XQ2_6 CN VINN EN VSS npn13G2 Nx=10
XQ2_7 CN VINN EN VSS npn13G2 Nx=10
XQ2_8 CN VINN EN VSS npn13G2 Nx=10
XQ2_9 CN VINN EN VSS npn13G2 Nx=10
XQ2_10 CN VINN EN VSS npn13G2 Nx=10

* degeneration, 300 ohm
* 4.5 mA x 300 ohm = 1.35 V keeps the third harmonic near -68 dBc at full scale
XRE EP EN VSS rppd w=5u l=5.5u

* split tails, 4.5 mA each
XMTP EP NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=45
XMTN EN NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=45

* offset sources, 1.7 mA each
* they feed the pair collectors, not node A, because at node A they would see only 0.35 V at the
* output crest, and their knee there raises the third harmonic to about -57 dBc
XMSP CP PB VCC VCC sg13_hv_pmos w=40u l=1u ng=8 m=17
XMSN CN PB VCC VCC sg13_hv_pmos w=40u l=1u ng=8 m=17

* cascodes, 2.8 mA each
* m=28 runs them at the density of the VCAS unit, so the pair collectors sit at 1.70 V
XMCP AN VCAS CP VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=28
XMCN AP VCAS CN VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=28

* loads, 150 ohm
* the hold capacitor charges through them, so they are as low as the power budget allows
* 2.8 mA plus the core's 1.2 mA puts A 0.6 V under VCC, and 2 x 150 ohm against 300 ohm gives gain 1
XRLP VCC AP VSS rppd w=10u l=5.5u
XRLN VCC AN VSS rppd w=10u l=5.5u

* collector clamps
* an input beyond about 1.6 x full scale turns a cascode off, and its offset source would then pull
* the pair collector toward VCC. The diode holds it one Vbe above the base instead.
* they carry no current in normal use, so their self-heating is switched off for the operating point
XDCP CP CP VINP VSS npn13G2 Nx=1 selft=0
XDCN CN CN VINN VSS npn13G2 Nx=1 selft=0

.ends th_inbuf
