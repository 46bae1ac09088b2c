* output followers alone, full-scale steps into the converter's sampling network

.include ../cells/th_bias.spice
.include ../cells/th_outbuf.spice

* supply and reference
VCC vcc 0 {vdd}
xbias vcc 0 nb pb vcas bloop bloop th_bias

* followers
xdut vcc 0 hp hn nb voutp voutn th_outbuf

* converter sampling network and its routing
RLP voutp lp 150
CLP lp 0 0.5p
CRP voutp 0 50f
RLN voutn ln 150
CLN ln 0 0.5p
CRN voutn 0 50f

* hold nodes driven from 50 ohm at the held level, stepped 1 V differential up at 5 ns and down at 110 ns
.param hcm={vdd-1.407} amp=0.25
VSP srcp 0 pwl(0 {hcm-amp} 5n {hcm-amp} 5.05n {hcm+amp} 110n {hcm+amp} 110.05n {hcm-amp})
VSN srcn 0 pwl(0 {hcm+amp} 5n {hcm+amp} 5.05n {hcm-amp} 110n {hcm-amp} 110.05n {hcm+amp})
RSP srcp hp 50
RSN srcn hn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hp) v(hn) v(voutp) v(voutn)
tran 10p 212n
let inp = v(hp)
let inn = v(hn)
let outp = v(voutp)
let outn = v(voutn)
wrdata outbuf.txt inp inn outp outn
.endc

.end
