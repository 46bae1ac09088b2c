* acquisition of a 1 V differential step, both directions

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

* start at mid-scale, where the operating point is found, then steps during a hold, each followed by
* 100 ns of tracking
.param vcm=1.6 amp=0.25
VSP srcp 0 pwl(0 {vcm} 10n {vcm-amp} 20.5n {vcm-amp} 20.55n {vcm+amp} 125.5n {vcm+amp} 125.55n {vcm-amp})
VSN srcn 0 pwl(0 {vcm} 10n {vcm+amp} 20.5n {vcm+amp} 20.55n {vcm-amp} 125.5n {vcm-amp} 125.55n {vcm+amp})
VCK srck 0 pwl(0 {vclk} 20n {vclk} 20.05n 0 25n 0 25.05n {vclk} 125n {vclk} 125.05n 0 130n 0 130.05n {vclk})
VCKB srckb 0 pwl(0 0 20n 0 20.05n {vclk} 25n {vclk} 25.05n 0 125n 0 125.05n {vclk} 130n {vclk} 130.05n 0)

.control
set wr_singlescale
set wr_vecnames
tran 10p 232n
.endc

.include probes.inc

.control
let clk = v(clk)
let outp = v(voutp)
let outn = v(voutn)
wrdata acquire.txt clk outp outn $probelist
.endc

.end
