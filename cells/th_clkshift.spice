* th_clkshift clock level shifter

.subckt th_clkshift VCC VSS CLK CLKB NB PB SAMP HOLD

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

.ends th_clkshift
