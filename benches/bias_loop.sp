th_bias loop gain with a double-injection probe

.include ../cells/th_bias.spice

* power th_bias apart from the bench devices
vsupply vcc 0 {vdd}
vbench vcc_bench 0 {vdd}

xdut vcc 0 nb pb vcas loop_out loop_in th_bias

* load the bias nets with their fan-out
* The 340 ohm holds the cascode sources near 1.7 V at 50 times the unit current.
xsinks vcc_bench nb 0 0 sg13_hv_nmos w=40u l=1u ng=8 m=100
xsources 0 pb vcc_bench vcc_bench sg13_hv_pmos w=40u l=1u ng=8 m=30
xcascodes vcc_bench vcas cascode_source 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=50
rcascodes cascode_source 0 340

* insert the probe between LOOPO and LOOPI
* vprobe carries the voltage injection and iprobe the current injection, one at a time.
vprobe loop_in loop_out dc 0 ac 1
iprobe 0 loop_out dc 0 ac 0

.control
set num_threads=1
echo "bias_loop: operating point"
op
let vce_q1 = v(xdut.left)
let vce_q2 = v(xdut.right)-v(xdut.tail)
let vce_q8 = v(xdut.sense)-v(xdut.sense_emitter)
let vce_max = (vce_q1+vce_q2+abs(vce_q1-vce_q2))/2
let vce_max = (vce_max+vce_q8+abs(vce_max-vce_q8))/2
let startup_off = v(xdut.startup)/v(vcc)

* inject voltage
echo "bias_loop: voltage injection, 1 kHz to 100 GHz"
ac dec 20 1k 100G
let voltage_ratio = -v(loop_out)/v(loop_in)

* inject current
echo "bias_loop: current injection, 1 kHz to 100 GHz"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 100G
let into_input = -i(vprobe)
let into_output = 1+i(vprobe)
let current_ratio = into_output/into_input

* combine the two injections
let loop_gain = (ac1.voltage_ratio*current_ratio-1)/(ac1.voltage_ratio+current_ratio+2)
let gain_db = db(loop_gain)
let points = length(gain_db)
let loop_dc = gain_db[0]
let loop_peak = vecmax(gain_db)
let margin = -loop_peak
let vce_max = op1.vce_max
let startup_off = op1.startup_off
echo "bias_loop: $&points frequencies, start-up gate at $&startup_off of VCC"

* print only when the sweep ran and the start-up is released
if points eq 161 and startup_off gt 0.9
  echo "margin_db = $&margin"
  echo "loop_dc_db = $&loop_dc"
  echo "vce_max_v = $&vce_max"
else
  echo "bias_loop: error, the sweep is incomplete or the start-up is still driving"
end
.endc

.end
