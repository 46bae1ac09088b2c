* hold-mode feedthrough, 1 Vpp differential at 47 MHz

.include ../top/shroudhold.spice
.include harness.inc
* settle the replica strings first, because the null is deeper than their unsettled bias
.include settle.inc
.include saves.inc

* watchdog off, because the 42.6 ns hold outlasts its firing time
.param wden=0

* mid-scale for the operating point, then a tone that crosses zero at the last hold edge (105 ns)
.param fin=47e6 amp=0.25 vcm=1.6 thold=105n
VSP srcp 0 sin({vcm} {amp} {fin} {thold-4/fin})
VSN srcn 0 sin({vcm} {-amp} {fin} {thold-4/fin})

.include hold_clock.inc

.control
set wr_singlescale
set wr_vecnames
tran 10p 150n
.endc

.include probes.inc

.control
* replica mid-nodes, tracking and holding
meas tran mid_p1a_track_v avg v(xdut.xcore.rp1a) from=91n to=94.9n
meas tran mid_p1b_track_v avg v(xdut.xcore.rp1b) from=91n to=94.9n
meas tran mid_p1a_hold_v avg v(xdut.xcore.rp1a) from=106n to=148n
meas tran mid_p1b_hold_v avg v(xdut.xcore.rp1b) from=106n to=148n
meas tran mid_n1a_hold_v avg v(xdut.xcore.rn1a) from=106n to=148n
meas tran mid_n1b_hold_v avg v(xdut.xcore.rn1b) from=106n to=148n

* waveforms for the post
let clk = v(clk)
let outp = v(voutp)
let outn = v(voutn)
let inp = v(vinp)
let inn = v(vinn)
let vbe_q5p = v(xdut.xcore.b5p)-v(xdut.hp)
let vbe_q5n = v(xdut.xcore.b5n)-v(xdut.hn)
wrdata feedthrough.txt clk outp outn inp inn vbe_q5p vbe_q5n $probelist
.endc

.end
