* th_outbuf output followers

.subckt th_outbuf VCC VSS HP HN NB VOUTP VOUTN

* collector rail, 0.5 V plus one Vbe under VCC
* npn13G2v because it stands off 0.5 V plus Vbe, 1.5 V at -40 C
* sinks drawn as 43 um fingers, so that the extracted block holds few devices
* A wide finger carries about 11 % less than the 5 um fingers of the NB reference at the same
* gate voltage, so each sink is 1.075 to 1.13 times its 5 um-finger width (40 and 80 um).
XR8 VCC R8 VSS rppd w=1u l=19.0u
XMR8 R8 NB VSS VSS sg13_hv_nmos w=43u l=1u ng=1 m=1
XQR8 VCC R8 VR8 VSS npn13G2v Nx=4
XMQR8 VR8 NB VSS VSS sg13_hv_nmos w=86u l=1u ng=2 m=1

* P follower, eight Nx=8 devices
* split so that the thermal tail after a full-scale step stays near 0.1 mV at 4 ns
XQOP1 VR8 HP VOUTP VSS npn13G2 Nx=8
XQOP2 VR8 HP VOUTP VSS npn13G2 Nx=8
XQOP3 VR8 HP VOUTP VSS npn13G2 Nx=8
XQOP4 VR8 HP VOUTP VSS npn13G2 Nx=8
XQOP5 VR8 HP VOUTP VSS npn13G2 Nx=8
XQOP6 VR8 HP VOUTP VSS npn13G2 Nx=8
XQOP7 VR8 HP VOUTP VSS npn13G2 Nx=8
XQOP8 VR8 HP VOUTP VSS npn13G2 Nx=8
* four 113 um fingers, not eighty of 5 um, so that the extracted block holds four devices
* 452 um, not 400 um, because a wide finger carries about 11 % less at the same NB (tt)
XMOP VOUTP NB VSS VSS sg13_hv_nmos w=226u l=1u ng=2 m=2

* N follower
XQON1 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON2 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON3 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON4 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON5 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON6 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON7 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON8 VR8 HN VOUTN VSS npn13G2 Nx=8
* four 113 um fingers, as the P side
XMON VOUTN NB VSS VSS sg13_hv_nmos w=226u l=1u ng=2 m=2

.ends th_outbuf
