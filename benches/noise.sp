* sampled noise, .noise estimate in track

.include ../top/shroudhold.spice
* Newton's operating point, without the harness's pseudo-transient
* An ac or noise analysis after the pseudo-transient operating point comes out wrong in ngspice 45
* (the track gain read 0.89 instead of 1.01 at tt), and Newton's method converges here at every corner.
.include circuit.inc

* differential input about mid-scale
* One source drives both sides, so the input-referred noise is against VINP - VINN.
.param vcm=1.6
VCM cm 0 {vcm}
VIN vd 0 dc 0 ac 1
ESP srcp cm vd 0 0.5
ESN srcn cm vd 0 -0.5

* clock held in track
VCK srck 0 {vclk}
VCKB srckb 0 0

* isolated hold capacitor and base resistor for the corner checks
XCHECKC chk_c 0 cap_cmim w=25.8u l=25.8u
VCHECKC chk_c 0 dc 0 ac 1
XCHECKR chk_r 0 0 rppd w=2u l=9.8u
ICHECKR 0 chk_r dc 0 ac 1

* select Sparse
* This ngspice build is compiled with KLU and refuses .noise under option klu (the analysis is
* aborted and the rest of the control block runs on), so Sparse is named here rather than left
* to the build default.
.options sparse

.control
set num_threads=1
set filetype=binary

* flattened netlist, for the post to group the devices
listing runnable > noise_listing.txt

* track-mode noise at the hold node, each device's share with it
noise v(xdut.hp, xdut.hn) vin dec 20 1e5 1e11 1
setplot previous
write noise_hold.raw

* the same at the converter's sampling capacitors
* The output pins carry the sinks' noise out to tens of GHz, where only the 50 fF of routing loads
* them. A signoff sim at tt of v(voutp, voutn) put a quarter of the power in the 10 to 100 GHz
* decade, while the converter sees the pins through 150 ohm and 0.5 pF.
noise v(lp, ln) vin dec 20 1e5 1e11 1
setplot previous
write noise_out.raw

* hold capacitance at the corner
ac lin 1 10e6 10e6
set capplot = $curplot
let hold_cap = -imag(i(vcheckc)) / (2 * pi * real(frequency))

* noise of the isolated base resistor, with the capacitance and the temperature beside it
* RSP is a plain resistor of the harness, so its temperature is the circuit's.
noise v(chk_r) icheckr dec 10 1e6 1e7
setplot previous
let hold_cap = 0 * frequency + {$capplot}.hold_cap
let temp_c = 0 * frequency + @rsp[temp]
write noise_checks.raw onoise_spectrum inoise_spectrum hold_cap temp_c
.endc

.end
