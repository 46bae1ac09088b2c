* device stress in clocked operation, full scale and twice full scale

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

.param fin=10.9375e6 amp=0.25 vcm=1.6
VSP srcp 0 sin({vcm} {amp} {fin})
VSN srcn 0 sin({vcm} {-amp} {fin})
VCK srck 0 pulse({vclk} 0 5n 50p 50p 4.95n 10n)
VCKB srckb 0 pulse(0 {vclk} 5n 50p 50p 4.95n 10n)

.control
set wr_singlescale
set wr_vecnames
* largest step 25 ps, not the 10 ps that tran 10p gives by default: the peak voltages read
* within 1.3 mV of a 20 ps run at fast and 3.5 V, in less time; a 50 ps step stopped that run
* with "Timestep too small" on the extracted buffers (design notes, "Time step of the stress
* bench"); both runs below use these, kept as strings so that ngspice reads 300n and 25p as written
set run_stop = "300n"
set run_step = "25p"
tran 10p $run_stop 0 $run_step
.endc

.include probes.inc

.control
let clk = v(clk)
wrdata stress.txt clk $probelist

* rerun at twice full scale, the motor-drive fault case
alterparam amp=0.5
reset
tran 10p $run_stop 0 $run_step
.endc

.include probes.inc

.control
let clk = v(clk)
wrdata stress_x2.txt clk $probelist
.endc

.end
