* hold-mode feedthrough, 1 Vpp differential at 5 MHz

.include ../top/shroudhold.spice
.include harness.inc
* settle the replica strings first, because the null is deeper than their unsettled bias
.include settle.inc
.include saves.inc

* watchdog off, because the 200 ns hold outlasts its firing time
.param wden=0

* start the tone at mid-scale after the operating point, half a period before the last hold edge
* A whole period ahead of the edge would need a negative delay, so the tone starts at 5 ns and
* crosses zero falling at 105 ns.
.param fin=5e6 amp=0.25 vcm=1.6 thold=105n
VSP srcp 0 sin({vcm} {amp} {fin} {thold-0.5/fin})
VSN srcn 0 sin({vcm} {-amp} {fin} {thold-0.5/fin})

* eleven clock periods from track, then held from 105 ns
.include hold_clock.inc

* hold for a whole tone period after the 1 ns skip of the post
.control
set wr_singlescale
set wr_vecnames
tran 10p 310n
.endc

.include probes.inc

.control
* write the waveforms for the post
let clk = v(clk)
let outp = v(voutp)
let outn = v(voutn)
let inp = v(vinp)
let inn = v(vinn)
let vbe_q5p = v(xdut.xcore.b5p)-v(xdut.hp)
let vbe_q5n = v(xdut.xcore.b5n)-v(xdut.hn)
wrdata feedthrough_5mhz.txt clk outp outn inp inn vbe_q5p vbe_q5n $probelist
.endc

.end
