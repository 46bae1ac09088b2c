* th_clkshift clock level shifter

.subckt th_clkshift VCC VSS CLK CLKB NB PB SAMP HOLD WDEN

* reference gate, 0.65 V
* it outvotes both clock inputs when both are low, so a stopped driver leaves the switch in track
XMVR VREF PB VCC VCC sg13_hv_pmos w=40u l=1u ng=8
XRVR VREF VSS VSS rppd w=1u l=24.8u

* cascode gate, 1.6 V under VCC
* it follows VCC so that the thin-oxide pair keeps its drain headroom at both supply ends
XRCG VCC VCG VSS rppd w=1u l=61.4u
XMCG VCG NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8

* input pair, thin oxide for the 1.2 V clock
XM1A CA CLK TC VSS sg13_lv_nmos w=60u l=0.13u ng=12
XM1C CA VREF TC VSS sg13_lv_nmos w=60u l=0.13u ng=12
XM1B CB CLKB TC VSS sg13_lv_nmos w=60u l=0.13u ng=12
XMTC TC NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=13

* cascodes
XM2A DA VCG CA VSS sg13_hv_nmos w=80u l=0.45u ng=16
XM2B DB VCG CB VSS sg13_hv_nmos w=80u l=0.45u ng=16

* loads, 1.3 mA x 1.1 kohm = 1.4 V swing
* on the SAMP side the level diode's 0.6 mA drops another 0.65 V, which matches node A's offset from VCC
* 2 um wide, because 1 um bodies moved SAMP's low level by up to 66 mV over 30 mismatch samples at
* the slow corner and took its sink under 0.25 V of headroom
XRLA VCC DA VSS rppd w=2u l=8.23u
XRLB VCC DB VSS rppd w=2u l=8.23u

* SAMP level diode, collector on base so Vce is one Vbe
XQDB DB DB SAMP VSS npn13G2 Nx=2
XMSB SAMP NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=6

* HOLD source follower
* a MOS follower drives the Q6 gates fast and stands off the full HOLD swing, which no npn13G2 could
* its weak 0.4 mA sink lets HOLD fall after SAMP rises, so the tail never loses both devices
XMFA VCC DA HOLD VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMSA HOLD NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=4

* watchdog ramp, charged while CLK is low
* 10 uA into 74 fF reaches the 1.2 V trip level in about 9 ns, so a 5 ns hold never fires it.
XMWT RAMP PB VCC VCC sg13_hv_pmos w=4u l=1u $ a tenth of the reference gate's source
XCWT RAMP VSS cap_cmim w=7u l=7u $ 74 fF
XMWC RAMP CLK VSS VSS sg13_hv_nmos w=2u l=0.45u $ empties the ramp from VCC within a 5 ns track

* trip level, 1.2 V
* It is a PB current in an rppd body, as the ramp current is, so the firing time goes with R times C.
XMWH TRIP PB VCC VCC sg13_hv_pmos w=8u l=1u $ twice the ramp source
XRWH TRIP VSS VSS rppd w=0.5u l=115u $ 59.8 kohm

* comparator, on only while WDEN is high
XMW1 FIRE RAMP COMMON VSS sg13_hv_nmos w=4u l=0.45u
XMW2 VCC TRIP COMMON VSS sg13_hv_nmos w=4u l=0.45u
XMWE COMMON WDEN SINK VSS sg13_hv_nmos w=8u l=0.45u
XMWS SINK NB VSS VSS sg13_hv_nmos w=16u l=1u $ 40 uA
XMWP FIRE FIRE VCC VCC sg13_hv_pmos w=8u l=0.45u
XMWQ WG FIRE VCC VCC sg13_hv_pmos w=16u l=0.45u $ 80 uA into the steering gate

* steering gate, held low in track and in a normal hold
XMWL WG NB VSS VSS sg13_hv_nmos w=2u l=1u $ 5 uA, outrun by the comparator once it fires
XMWR WG CLK VSS VSS sg13_hv_nmos w=4u l=0.45u $ releases the steering at the next CLK high
XMWF VSS VCG WG WG sg13_hv_pmos w=8u l=0.45u $ clamps the gate near VCG + 1.3 V, keeps CB about 1.2 V

* steering device, forces track
* It carries the CLKB side's current from CB into DA, so DA falls and DB rises as in track while the
* pair's tail node stays where it is. Moving the tail node instead disturbed NB and left 1 mV on the
* first sample after the clock restarted.
XMWX DA WG CB VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ small drain on DA, slows HOLD's rise by 5 ps

.ends th_clkshift
