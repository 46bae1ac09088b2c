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
* drawn as 101.5 um fingers, because the extraction writes each finger as its own device and the
* whole IP's benches simulate the extracted block. A wide finger carries 11 % less current per um
* than the 5 um fingers of the NB unit in th_bias (7 % at fast, 15 % at slow), so the width grows
* from 1800 um to 2030 um to keep 4.5 mA at tt.
XMTP EP NB VSS VSS sg13_hv_nmos w=101.5u l=1u ng=1 m=20
XMTN EN NB VSS VSS sg13_hv_nmos w=101.5u l=1u ng=1 m=20

* offset sources, 1.7 mA each
* they feed the pair collectors, not node A, because at node A they would see only 0.35 V at the
* output crest, and their knee there raises the third harmonic to about -57 dBc
* drawn as 87 um fingers for the same reason as the tails, 696 um instead of 680 um because a
* wide finger carries 2 % less current per um than the 5 um fingers of the PB unit
XMSP CP PB VCC VCC sg13_hv_pmos w=87u l=1u ng=1 m=8
XMSN CN PB VCC VCC sg13_hv_pmos w=87u l=1u ng=1 m=8

* cascodes, 2.8 mA each
* 1120 um runs them at the density of the VCAS unit, so the pair collectors sit at 1.70 V
* drawn as 140 um fingers for the same reason as the tails. Wide fingers need more gate voltage
* than the 5 um fingers of the VCAS unit, which lowers the collectors a little, and the width is
* kept because the third harmonic moves only about 0.6 dB.
XMCP AN VCAS CP VSS sg13_hv_nmos w=140u l=0.45u ng=1 m=8
XMCN AP VCAS CN VSS sg13_hv_nmos w=140u l=0.45u ng=1 m=8

* loads, 150 ohm
* the hold capacitor charges through them, so they are as low as the power budget allows
* 2.8 mA plus the core's 1.2 mA puts A 0.6 V under VCC, and 2 x 150 ohm against 300 ohm gives gain 1
* each is two 5 um units in parallel, the degeneration's unit, so that both interdigitate in one row
XRLP_1 VCC AP VSS rppd w=5u l=5.5u
XRLP_2 VCC AP VSS rppd w=5u l=5.5u
XRLN_1 VCC AN VSS rppd w=5u l=5.5u
XRLN_2 VCC AN VSS rppd w=5u l=5.5u

* collector clamps
* an input beyond about 1.6 x full scale turns a cascode off, and its offset source would then pull
* the pair collector toward VCC. The diode holds it one Vbe above the base instead.
* they carry no current in normal use, so their self-heating is switched off for the operating point
XDCP CP CP VINP VSS npn13G2 Nx=1 selft=0
XDCN CN CN VINN VSS npn13G2 Nx=1 selft=0

.ends th_inbuf
