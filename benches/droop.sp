* droop over a 5 ns hold at both full-scale levels

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

* mid-scale for the operating point, positive full scale from 10 ns, negative from 150 ns
.param vcm=1.6 amp=0.25
VSP srcp 0 pwl(0 {vcm} 10n {vcm+amp} 150n {vcm+amp} 150.05n {vcm-amp})
VSN srcn 0 pwl(0 {vcm} 10n {vcm-amp} 150n {vcm-amp} 150.05n {vcm+amp})
VCK srck 0 pulse({vclk} 0 5n 50p 50p 4.95n 10n)
VCKB srckb 0 pulse(0 {vclk} 5n 50p 50p 4.95n 10n)

.control
set wr_singlescale
set wr_vecnames
tran 10p 250n
.endc

.include probes.inc

.control
let clk = v(clk)
let outp = v(voutp)
let outn = v(voutn)
let inp = v(vinp)
let inn = v(vinn)
wrdata droop.txt clk outp outn inp inn $probelist
.endc

.end
