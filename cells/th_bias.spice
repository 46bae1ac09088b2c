* th_bias reference

.subckt th_bias VCC VSS NB PB VCAS LOOPO LOOPI

* mirror the core currents
* The loop is opened at the gate of XM2 (LOOPI) and closed by a wire in the top netlist.
XM1 LOOPO LOOPO VCC VCC sg13_hv_pmos w=80u l=1u ng=16 $ twice the unit width, keeps VCAS source out of triode at 3.1 V
XM2 cascode LOOPI VCC VCC sg13_hv_pmos w=80u l=1u ng=16 $ equal to XM1 for equal branch currents

* equalize left and right
* Equal currents in XM3 and XM4 give equal gate-source voltages, so left and right sit at one level.
XM3 cascode cascode left VSS sg13_hv_nmos w=320u l=1u ng=32 $ wide for gm near weak inversion, sets loop gain
XM4 LOOPO cascode right VSS sg13_hv_nmos w=320u l=1u ng=32 $ matched to XM3

* form the delta-vbe core, area ratio 48
XQ1 left left VSS VSS npn13G2 Nx=1 $ unit junction, Vce = Vbe
XQ2 right right tail VSS npn13G2 Nx=8 $ six Nx=8 devices give ratio 48
XQ3 right right tail VSS npn13G2 Nx=8
XQ4 right right tail VSS npn13G2 Nx=8
XQ5 right right tail VSS npn13G2 Nx=8
XQ6 right right tail VSS npn13G2 Nx=8
XQ7 right right tail VSS npn13G2 Nx=8
XR1 tail VSS VSS rppd w=1u l=15.2u $ 3.97 kohm, delta-vbe share of about 28 uA, trimmed for flat I*R
XR2 left VSS VSS rppd w=1u l=41.3u $ 10.7 kohm, vbe share of about 72 uA, sets the unit current
XR3 right VSS VSS rppd w=1u l=41.3u $ matched to XR2

* copy unit current to NB
XM5 NB LOOPO VCC VCC sg13_hv_pmos w=80u l=1u ng=16 $ copy of XM1
XM6 NB NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 $ unit sink diode

* copy unit current to PB
* The cascode holds the drain of XM7 near the NB level, because a bare unit sink gains 7 %/V.
XM7 mirror NB VSS VSS sg13_hv_nmos w=40u l=1u ng=8 $ unit sink
XM8 PB cascode mirror VSS sg13_hv_nmos w=160u l=1u ng=16 $ half of XM3, source lands near left
XM9 PB PB VCC VCC sg13_hv_pmos w=40u l=1u ng=8 $ unit source diode

* build VCAS from 1.70 V plus a replica
XM10 VCAS LOOPO VCC VCC sg13_hv_pmos w=80u l=1u ng=16 $ copy of XM1
XM11 VCAS VCAS level VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ unit cascode replica
XR4 level VSS VSS rppd w=1u l=66.8u $ 17.2 kohm, 1.70 V at the unit current

* sense the current of XQ1
* XQ8 follows the collector current of XQ1, cut to about 3 uA by XR5, and XM13 keeps its collector below 1.5 V.
XQ8 sense left sense_emitter VSS npn13G2 Nx=1 $ same junction as XQ1
XR5 sense_emitter VSS VSS rppd w=0.5u l=38u $ 19.6 kohm, limits the sense current
XM13 detect cascode sense VSS sg13_hv_nmos w=2u l=1u $ small, adds little load to the cascode node
XM12 detect detect VCC VCC sg13_hv_pmos w=2u l=1u $ sense diode

* release the start-up
* XM14 outruns the weak sink by four times once XQ1 conducts, so startup rises to VCC and XM16 is off.
XM14 startup detect VCC VCC sg13_hv_pmos w=8u l=1u ng=2 $ four times XM12
XM15 startup VCC VSS VSS sg13_hv_nmos w=0.3u l=100u $ weak sink, 0.6 to 1.6 uA over corners
XM16 cascode startup VCC VCC sg13_hv_pmos w=1u l=4u $ start-up kick into the cascode node

.ends th_bias
