* hold-mode feedthrough of the switch core alone, 1 Vpp differential at 47 MHz

.include ../cells/th_bias.spice
.include ../cells/th_clkshift.spice
.include ../cells/th_outbuf.spice

* supply, reference, clock shifter, core and output followers
VCC vcc 0 {vdd}
xbias vcc 0 nb pb vcas bloop bloop th_bias
xclk vcc 0 clk clkb nb pb samp hold wden th_clkshift
xdut vcc 0 ap an samp hold nb hp hn th_core
xout vcc 0 hp hn nb voutp voutn th_outbuf
Cw_samp samp 0 10f
Cw_hold hold 0 10f
Cw_hp hp 0 10f
Cw_hn hn 0 10f

* watchdog off, because the 42.6 ns hold outlasts its firing time
.include wden.inc
.param wden=0

* converter sampling network and its routing
RLP voutp lp 150
CLP lp 0 0.5p
CRP voutp 0 50f
RLN voutn ln 150
CLN ln 0 0.5p
CRN voutn 0 50f

* input buffer outputs as their Thevenin equivalent, 1 Vpp differential at 47 MHz
.param fin=47e6 amp=0.25 thold=105n
.include a_drive.inc
Cw_ap ap 0 25f
Cw_an an 0 25f

* eleven clock periods from track, then held from 105 ns
RCK srck clk 50
RCKB srckb clkb 50
.include hold_clock.inc

* operating point by a supply ramp, as in the whole IP
.include settle.inc

.save v(clk) v(ap) v(an) v(hp) v(hn) v(voutp) v(voutn) v(samp) v(hold) v(vcc)
.save v(xdut.b5p) v(xdut.b5n) v(xdut.tailp) v(xdut.tailn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 150n

* waveforms for the post
let clk = v(clk)
let outp = v(voutp)
let outn = v(voutn)
let inp = v(ap)
let inn = v(an)
let vbe_q5p = v(xdut.b5p)-v(hp)
let vbe_q5n = v(xdut.b5n)-v(hn)
let vce_q5p = v(ap)-v(hp)
let vce_q5n = v(an)-v(hn)
let vcehv_q7p = v(hp)-v(xdut.tailp)
let vcehv_q7n = v(hn)-v(xdut.tailn)
let head_tailp = v(xdut.tailp)
let head_tailn = v(xdut.tailn)
let head_outp = v(voutp)
let head_outn = v(voutn)
wrdata core_feedthrough.txt clk outp outn inp inn vbe_q5p vbe_q5n vce_q5p vce_q5n vcehv_q7p vcehv_q7n head_tailp head_tailn head_outp head_outn
.endc

.end
