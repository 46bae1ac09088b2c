* watchdog firing and restart, clock stopped in hold for 40 ns

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

* full-scale differential input, held
.param vcm=1.6 amp=0.25
VSP srcp 0 {vcm+amp}
VSN srcn 0 {vcm-amp}

* eleven clock periods, held from 105 ns, tracking again from 145 ns and held at 150, 160 and 170 ns
VCK srck ck2 pulse({vclk} 0 5n 50p 50p 4.95n 10n 11)
VCK2 ck2 ck3 pwl(0 0 110n 0 110.05n {-vclk} 145n {-vclk} 145.05n 0)
VCK3 ck3 0 pulse(0 {-vclk} 150n 50p 50p 4.95n 10n 3)
VCKB srckb ckb2 pulse(0 {vclk} 5n 50p 50p 4.95n 10n 11)
VCKB2 ckb2 ckb3 pwl(0 0 110n 0 110.05n {vclk} 145n {vclk} 145.05n 0)
VCKB3 ckb3 0 pulse(0 {vclk} 150n 50p 50p 4.95n 10n 3)

.control
set wr_singlescale
set wr_vecnames
tran 10p 180n
let clk = v(clk)
let samp = v(xdut.samp)
let outp = v(voutp)
let outn = v(voutn)
wrdata watchdog.txt clk samp outp outn
.endc

.end
