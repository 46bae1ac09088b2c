* clock stopped in hold, CLK low and CLKB high

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

* full-scale input at 47 MHz, at its crest when the clock stops at 105 ns
* One node A is then at its trough, and its Q5 stands off most while the input keeps running.
.param vcm=1.6 amp=0.25 fin=47e6 thold=105n
VSP srcp 0 sin({vcm} {amp} {fin} {thold-4.25/fin})
VSN srcn 0 sin({vcm} {-amp} {fin} {thold-4.25/fin})

* eleven clock periods from track, then held from 105 ns
.include hold_clock.inc

.control
set wr_singlescale
set wr_vecnames
tran 100p 2u
.endc

.include probes.inc

.control
let clk = v(clk)
wrdata stopped_hold.txt clk $probelist
.endc

.end
