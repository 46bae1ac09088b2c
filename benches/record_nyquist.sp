* record of 64 held samples, 48.4375 MHz full scale

.include ../top/shroudhold.spice
.include harness.inc
.include saves.inc

* full-scale input and 100 MS/s clock
.param fin=48.4375e6 amp=0.25 vcm=1.6
VSP srcp 0 sin({vcm} {amp} {fin})
VSN srcn 0 sin({vcm} {-amp} {fin})
VCK srck 0 pulse({vclk} 0 5n 50p 50p 4.95n 10n)
VCKB srckb 0 pulse(0 {vclk} 5n 50p 50p 4.95n 10n)

* The step is 20 ps, which reads SFDR within 0.12 dB of a 10 ps run in 60 % of its time.
.control
set wr_singlescale
set wr_vecnames
tran 20p 745n
.endc

.include probes.inc

.control
* average supply power over the record
meas tran isupply avg i(vcc) from=100n to=740n
let power = -isupply*v(vcc)[0]*1000
echo power_mw = $&power

* waveforms for the post
let clk = v(clk)
let outp = v(voutp)
let outn = v(voutn)
let inp = v(vinp)
let inn = v(vinn)
wrdata record_nyquist.txt clk outp outn inp inn $probelist
.endc

.end
