th_bias start-up from 1 us and 100 us supply ramps

.include ../cells/th_bias.spice

* ramp each copy from zero through 1 ohm
vramp_fast supply_fast 0 pwl(0 0 1u {vdd})
rsource_fast supply_fast vcc_fast 1
vramp_slow supply_slow 0 pwl(0 0 100u {vdd})
rsource_slow supply_slow vcc_slow 1

xfast vcc_fast 0 nb_fast pb_fast vcas_fast loop_fast loop_fast th_bias
xslow vcc_slow 0 nb_slow pb_slow vcas_slow loop_slow loop_slow th_bias

* load the fast copy with its fan-out
* The whole IP hangs 175.8 sink units of 40 um on NB, 36.1 source units on PB and 56 cascode
* units on VCAS, two of the NB units and one of the PB units being the reading's own below, with
* the top's wire loads. The drawn buffers' wide fingers added 573 um of gate on NB and 32 um on PB
* to the 161.45 and 35.3 units of the 5 um-finger schematics. The 304 ohm holds the cascode
* sources near 1.7 V at 56 times the unit current.
xsinks_fast vcc_fast nb_fast 0 0 sg13_hv_nmos w=40u l=1u ng=8 m=173
xsinks_part_fast vcc_fast nb_fast 0 0 sg13_hv_nmos w=31u l=1u ng=6
xsources_fast 0 pb_fast vcc_fast vcc_fast sg13_hv_pmos w=40u l=1u ng=8 m=35
xsources_part_fast 0 pb_fast vcc_fast vcc_fast sg13_hv_pmos w=4u l=1u ng=1
xcascodes_fast vcc_fast vcas_fast cascode_source_fast 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=56
rcascodes_fast cascode_source_fast 0 304
cw_nb_fast nb_fast 0 150f
cw_pb_fast pb_fast 0 80f
cw_vcas_fast vcas_fast 0 40f

* load the slow copy with its fan-out
xsinks_slow vcc_slow nb_slow 0 0 sg13_hv_nmos w=40u l=1u ng=8 m=173
xsinks_part_slow vcc_slow nb_slow 0 0 sg13_hv_nmos w=31u l=1u ng=6
xsources_slow 0 pb_slow vcc_slow vcc_slow sg13_hv_pmos w=40u l=1u ng=8 m=35
xsources_part_slow 0 pb_slow vcc_slow vcc_slow sg13_hv_pmos w=4u l=1u ng=1
xcascodes_slow vcc_slow vcas_slow cascode_source_slow 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=56
rcascodes_slow cascode_source_slow 0 304
cw_nb_slow nb_slow 0 150f
cw_pb_slow pb_slow 0 80f
cw_vcas_slow vcas_slow 0 40f

* read the unit current of the fast copy across 6 kohm
xtest_resistor_fast vcc_fast test_top_fast 0 rppd w=2u l=46.2u
xtest_cascode_fast test_top_fast cascode_bias_fast test_foot_fast 0 sg13_hv_nmos w=40u l=1u ng=8
xtest_sink_fast test_foot_fast nb_fast 0 0 sg13_hv_nmos w=40u l=1u ng=8
xbias_source_fast cascode_bias_fast pb_fast vcc_fast vcc_fast sg13_hv_pmos w=40u l=1u ng=8
xbias_diode_fast cascode_bias_fast cascode_bias_fast bias_foot_fast 0 sg13_hv_nmos w=40u l=1u ng=8
xbias_sink_fast bias_foot_fast nb_fast 0 0 sg13_hv_nmos w=40u l=1u ng=8

* read the unit current of the slow copy across 6 kohm
xtest_resistor_slow vcc_slow test_top_slow 0 rppd w=2u l=46.2u
xtest_cascode_slow test_top_slow cascode_bias_slow test_foot_slow 0 sg13_hv_nmos w=40u l=1u ng=8
xtest_sink_slow test_foot_slow nb_slow 0 0 sg13_hv_nmos w=40u l=1u ng=8
xbias_source_slow cascode_bias_slow pb_slow vcc_slow vcc_slow sg13_hv_pmos w=40u l=1u ng=8
xbias_diode_slow cascode_bias_slow cascode_bias_slow bias_foot_slow 0 sg13_hv_nmos w=40u l=1u ng=8
xbias_sink_slow bias_foot_slow nb_slow 0 0 sg13_hv_nmos w=40u l=1u ng=8

.control
set num_threads=1
echo "startup: transient to 130 us"
tran 2n 130u 0 5n
let reading_fast = v(vcc_fast)-v(test_top_fast)
let reading_slow = v(vcc_slow)-v(test_top_slow)
let last = length(reading_fast)-1

* take final values at the end of the run
let final_fast = reading_fast[last]
let final_slow = reading_slow[last]
let vcc95_fast = 0.95*v(vcc_fast)[last]
let vcc95_slow = 0.95*v(vcc_slow)[last]
let error_fast = abs(reading_fast/final_fast-1)
let error_slow = abs(reading_slow/final_slow-1)
echo "startup: final readings $&final_fast V and $&final_slow V"

* find the supply and settling crossings
* With a monotonic ramp, the last sample below 95 % marks where VCC passes it, and the last
* sample outside 1 % marks where the reading settles.
let t95_fast = vecmax(time*(v(vcc_fast) lt vcc95_fast))
let t95_slow = vecmax(time*(v(vcc_slow) lt vcc95_slow))
let settle_fast = vecmax(time*(error_fast gt 0.01))
let settle_slow = vecmax(time*(error_slow gt 0.01))

* find the largest collector-emitter voltage after start-up
let steady = time gt 110u
let vce_q1 = vecmax(steady*v(xfast.left))
let vce_q2 = vecmax(steady*(v(xfast.right)-v(xfast.tail)))
let vce_q8 = vecmax(steady*(v(xfast.sense)-v(xfast.sense_emitter)))
let vce_q1s = vecmax(steady*v(xslow.left))
let vce_q2s = vecmax(steady*(v(xslow.right)-v(xslow.tail)))
let vce_q8s = vecmax(steady*(v(xslow.sense)-v(xslow.sense_emitter)))
let vce_max = (vce_q1+vce_q2+abs(vce_q1-vce_q2))/2
let vce_max = (vce_max+vce_q8+abs(vce_max-vce_q8))/2
let vce_max = (vce_max+vce_q1s+abs(vce_max-vce_q1s))/2
let vce_max = (vce_max+vce_q2s+abs(vce_max-vce_q2s))/2
let vce_max = (vce_max+vce_q8s+abs(vce_max-vce_q8s))/2
let vce_min = (vce_q1+vce_q2-abs(vce_q1-vce_q2))/2
let vce_min = (vce_min+vce_q8-abs(vce_min-vce_q8))/2
let vce_min = (vce_min+vce_q1s-abs(vce_min-vce_q1s))/2
let vce_min = (vce_min+vce_q2s-abs(vce_min-vce_q2s))/2
let vce_min = (vce_min+vce_q8s-abs(vce_min-vce_q8s))/2
echo "startup: VCC passes 95 % at $&t95_fast s and $&t95_slow s"
echo "startup: readings settle at $&settle_fast s and $&settle_slow s"

* form the start-up times, zero when settled before the supply
let start_fast = (settle_fast-t95_fast+abs(settle_fast-t95_fast))/2*1e6
let start_slow = (settle_slow-t95_slow+abs(settle_slow-t95_slow))/2*1e6
let t_start = (start_fast+start_slow+abs(start_fast-start_slow))/2

* check that every crossing was found and both copies came up
let measured = t95_fast gt 0 and t95_slow gt 0 and settle_fast gt 0 and settle_slow gt 0 and vce_min gt 0
let running = final_fast gt 0.3 and final_slow gt 0.3
if measured and running
  echo "t_start_ramp1_us = $&start_fast"
  echo "t_start_ramp100_us = $&start_slow"
  echo "t_start_us = $&t_start"
  echo "vce_max_v = $&vce_max"
else
  echo "startup: error, a measure failed or a copy did not start"
end
.endc

.end
