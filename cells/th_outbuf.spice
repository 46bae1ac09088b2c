* th_outbuf output followers

.subckt th_outbuf VCC VSS HP HN NB VOUTP VOUTN

* collector rail, 0.5 V plus one Vbe under VCC
* npn13G2v because it stands off 0.5 V plus Vbe, 1.5 V at -40 C
XR8 VCC R8 VSS rppd w=1u l=19.0u
XMR8 R8 NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=1
XQR8 VCC R8 VR8 VSS npn13G2v Nx=4
XMQR8 VR8 NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=2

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
XMOP VOUTP NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=10

* N follower
XQON1 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON2 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON3 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON4 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON5 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON6 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON7 VR8 HN VOUTN VSS npn13G2 Nx=8
XQON8 VR8 HN VOUTN VSS npn13G2 Nx=8
XMON VOUTN NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=10

.ends th_outbuf
