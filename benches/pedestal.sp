* differential hold step at mid-scale

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

.param vcm=1.6
VSP srcp 0 {vcm}
VSN srcn 0 {vcm}
VCK srck 0 pulse({vclk} 0 5n 50p 50p 4.95n 10n)
VCKB srckb 0 pulse(0 {vclk} 5n 50p 50p 4.95n 10n)

* The step is 20 ps, which moves the pedestal by 2 uV against a 10 ps run in half its time.
.control
set wr_singlescale
set wr_vecnames
tran 20p 112n
.endc

.include probes.inc

.control
let clk = v(clk)
let outp = v(voutp)
let outn = v(voutn)
wrdata pedestal.txt clk outp outn $probelist
.endc

.end
