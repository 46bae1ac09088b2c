th_bias operating point over temperature

.include ../cells/th_bias.spice

* power th_bias apart from the bench devices
* The fan-out and the test mirror draw from their own source at the same voltage, so that the
* current of vsupply is th_bias alone.
vsupply vcc 0 {vdd}
vbench vcc_bench 0 {vdd}

xdut vcc 0 nb pb vcas loop loop th_bias

* load the bias nets with their fan-out
* The 340 ohm holds the cascode sources near 1.7 V at 50 times the unit current.
xsinks vcc_bench nb 0 0 sg13_hv_nmos w=40u l=1u ng=8 m=98
xsources 0 pb vcc_bench vcc_bench sg13_hv_pmos w=40u l=1u ng=8 m=29
xcascodes vcc_bench vcas cascode_source 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=50
rcascodes cascode_source 0 340

* copy the unit current into 6 kohm of rppd
* The unit sink is cascoded from a bias stack of unit devices, so its drain sits near NB and
* it copies the NB diode instead of gaining 7 %/V at VCC - 0.6 V.
xtest_resistor vcc_bench test_top 0 rppd w=2u l=46.2u
vmeter test_top test_drain 0
xtest_cascode test_drain cascode_bias test_foot 0 sg13_hv_nmos w=40u l=1u ng=8
xtest_sink test_foot nb 0 0 sg13_hv_nmos w=40u l=1u ng=8
xbias_source cascode_bias pb vcc_bench vcc_bench sg13_hv_pmos w=40u l=1u ng=8
xbias_diode cascode_bias cascode_bias bias_foot 0 sg13_hv_nmos w=40u l=1u ng=8
xbias_sink bias_foot nb 0 0 sg13_hv_nmos w=40u l=1u ng=8

* read back the temperature
btemperature temperature 0 v=temper

.control
set num_threads=1
echo "bias: operating point at the corner temperature"
op
let corner_temp = v(temperature)
let i_unit = i(vmeter)*1e6
let vcas_level = v(vcas)
let i_supply = -i(vsupply)*1e6
let vce_q1 = v(xdut.left)
let vce_q2 = v(xdut.right)-v(xdut.tail)
let vce_q8 = v(xdut.sense)-v(xdut.sense_emitter)
let vce_a = (vce_q1+vce_q2+abs(vce_q1-vce_q2))/2
let vce_corner = (vce_a+vce_q8+abs(vce_a-vce_q8))/2
echo "bias: corner temperature $&corner_temp C"

* sweep down and up from 27 C
* A temperature sweep starts each point from the last solution, which is more robust at
* -40 C than a fresh operating point.
echo "bias: sweeping temperature 27 to -40 C"
dc temp 27 -40 -67
let cold_ir = v(vcc_bench)-v(test_top)
let cold_temp = v(temperature)
let cold_q1 = v(xdut.left)
let cold_q2 = v(xdut.right)-v(xdut.tail)
let cold_q8 = v(xdut.sense)-v(xdut.sense_emitter)
echo "bias: sweeping temperature 27 to 125 C"
dc temp 27 125 98
let hot_ir = v(vcc_bench)-v(test_top)
let hot_temp = v(temperature)
let hot_q1 = v(xdut.left)
let hot_q2 = v(xdut.right)-v(xdut.tail)
let hot_q8 = v(xdut.sense)-v(xdut.sense_emitter)

* check that every point ran at its temperature
* Each analysis keeps its vectors in its own plot (op1, dc1, dc2), so they are named with it.
let points = length(dc1.cold_ir)+length(dc2.hot_ir)
let temp_error = abs(dc1.cold_temp[0]-27)+abs(dc1.cold_temp[1]+40)+abs(dc2.hot_temp[0]-27)+abs(dc2.hot_temp[1]-125)
echo "bias: $&points sweep points, temperature error $&temp_error C"

* form the figures
let ir_m40 = dc1.cold_ir[1]
let ir_27 = 0.5*(dc1.cold_ir[0]+dc2.hot_ir[0])
let ir_125 = dc2.hot_ir[1]
let ir_top = (ir_m40+ir_125+abs(ir_m40-ir_125))/2
let ir_top = (ir_top+ir_27+abs(ir_top-ir_27))/2
let ir_bottom = (ir_m40+ir_125-abs(ir_m40-ir_125))/2
let ir_bottom = (ir_bottom+ir_27-abs(ir_bottom-ir_27))/2
let ir_spread = 100*(ir_top-ir_bottom)/((ir_m40+ir_27+ir_125)/3)
let i_unit = op1.i_unit
let vcas_level = op1.vcas_level
let i_supply = op1.i_supply
let vce_max = op1.vce_corner
let vce_list = vecmax(dc1.cold_q1)
let vce_max = (vce_max+vce_list+abs(vce_max-vce_list))/2
let vce_list = vecmax(dc1.cold_q2)
let vce_max = (vce_max+vce_list+abs(vce_max-vce_list))/2
let vce_list = vecmax(dc1.cold_q8)
let vce_max = (vce_max+vce_list+abs(vce_max-vce_list))/2
let vce_list = vecmax(dc2.hot_q1)
let vce_max = (vce_max+vce_list+abs(vce_max-vce_list))/2
let vce_list = vecmax(dc2.hot_q2)
let vce_max = (vce_max+vce_list+abs(vce_max-vce_list))/2
let vce_list = vecmax(dc2.hot_q8)
let vce_max = (vce_max+vce_list+abs(vce_max-vce_list))/2

* print only when every point ran at its temperature
if points eq 4 and temp_error lt 0.01
  echo "ir_m40_v = $&ir_m40"
  echo "ir_27_v = $&ir_27"
  echo "ir_125_v = $&ir_125"
  echo "ir_spread_pct = $&ir_spread"
  echo "i_unit_ua = $&i_unit"
  echo "vcas_v = $&vcas_level"
  echo "i_supply_ua = $&i_supply"
  echo "vce_max_v = $&vce_max"
else
  echo "bias: error, a temperature point is missing or ran at the wrong temperature"
end
.endc

.end
