* probe generator case, cells

.subckt pair VCC VSS INP INN OUT
XQ1 VCC INP TAIL VSS npn13G2 Nx=2
XQ2 OUT INN TAIL VSS npn13G2v Nx=1 le=1u
XQ3 SENSE SENSE VSS VSS npn13G2l Nx=1 le=2.5u
XM1 TAIL INP VSS VSS sg13_hv_nmos w=1u l=1u
.ends pair

.subckt th_core TOP BOTTOM VSS
XR1P1 TOP TOP MIDDLE VSS npn13G2 Nx=10 selft=0
XR1P2 MIDDLE MIDDLE BOTTOM VSS npn13G2 Nx=10 selft=0
.ends th_core
