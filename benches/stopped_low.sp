* clock driver stopped, both clock inputs low

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

* full-scale input; the clock stops at 5 ns with CLK and CLKB both low
.param vcm=1.6 amp=0.25 fin=10.9375e6
VSP srcp 0 sin({vcm} {amp} {fin})
VSN srcn 0 sin({vcm} {-amp} {fin})
VCK srck 0 pwl(0 {vclk} 5n {vclk} 5.05n 0)
VCKB srckb 0 0

.control
set wr_singlescale
set wr_vecnames
tran 100p 2u
.endc

.include probes.inc

.control
let clk = v(clk)
wrdata stopped_low.txt clk $probelist
.endc

.end
