* device probes of the whole track-and-hold

.control

* collector-emitter, switch core
let vce_q5p = v(xdut.ap)-v(xdut.hp)
let vce_q5n = v(xdut.an)-v(xdut.hn)
let vcehv_q7p = v(xdut.hp)-v(xdut.xcore.tailp)
let vcehv_q7n = v(xdut.hn)-v(xdut.xcore.tailn)

* replica junctions, collector on base so Vce is the junction voltage
let rep_r1p1 = v(xdut.xcore.b5n)-v(xdut.xcore.rp1a)
let rep_r1p2 = v(xdut.xcore.rp1a)-v(xdut.xcore.rp1b)
let rep_r1p3 = v(xdut.xcore.rp1b)-v(xdut.xcore.rp1c)
let rep_r1p4 = v(xdut.xcore.rp1c)-v(xdut.hp)
let rep_r2p1 = v(xdut.xcore.b5n)-v(xdut.xcore.rp2a)
let rep_r2p2 = v(xdut.xcore.rp2a)-v(xdut.xcore.rp2b)
let rep_r2p3 = v(xdut.xcore.rp2b)-v(xdut.xcore.rp2c)
let rep_r2p4 = v(xdut.xcore.rp2c)-v(xdut.hp)
let rep_r3p1 = v(xdut.xcore.b5n)-v(xdut.xcore.rp3a)
let rep_r3p2 = v(xdut.xcore.rp3a)-v(xdut.xcore.rp3b)
let rep_r3p3 = v(xdut.xcore.rp3b)-v(xdut.xcore.rp3c)
let rep_r3p4 = v(xdut.xcore.rp3c)-v(xdut.hp)
let rep_r4p1 = v(xdut.xcore.b5n)-v(xdut.xcore.rp4a)
let rep_r4p2 = v(xdut.xcore.rp4a)-v(xdut.xcore.rp4b)
let rep_r4p3 = v(xdut.xcore.rp4b)-v(xdut.xcore.rp4c)
let rep_r4p4 = v(xdut.xcore.rp4c)-v(xdut.hp)
let rep_r5p1 = v(xdut.xcore.b5n)-v(xdut.xcore.rp5a)
let rep_r5p2 = v(xdut.xcore.rp5a)-v(xdut.xcore.rp5b)
let rep_r5p3 = v(xdut.xcore.rp5b)-v(xdut.xcore.rp5c)
let rep_r5p4 = v(xdut.xcore.rp5c)-v(xdut.hp)
let rep_r6p1 = v(xdut.xcore.b5n)-v(xdut.xcore.rp6a)
let rep_r6p2 = v(xdut.xcore.rp6a)-v(xdut.xcore.rp6b)
let rep_r6p3 = v(xdut.xcore.rp6b)-v(xdut.xcore.rp6c)
let rep_r6p4 = v(xdut.xcore.rp6c)-v(xdut.hp)
let rep_r1n1 = v(xdut.xcore.b5p)-v(xdut.xcore.rn1a)
let rep_r1n2 = v(xdut.xcore.rn1a)-v(xdut.xcore.rn1b)
let rep_r1n3 = v(xdut.xcore.rn1b)-v(xdut.xcore.rn1c)
let rep_r1n4 = v(xdut.xcore.rn1c)-v(xdut.hn)
let rep_r2n1 = v(xdut.xcore.b5p)-v(xdut.xcore.rn2a)
let rep_r2n2 = v(xdut.xcore.rn2a)-v(xdut.xcore.rn2b)
let rep_r2n3 = v(xdut.xcore.rn2b)-v(xdut.xcore.rn2c)
let rep_r2n4 = v(xdut.xcore.rn2c)-v(xdut.hn)
let rep_r3n1 = v(xdut.xcore.b5p)-v(xdut.xcore.rn3a)
let rep_r3n2 = v(xdut.xcore.rn3a)-v(xdut.xcore.rn3b)
let rep_r3n3 = v(xdut.xcore.rn3b)-v(xdut.xcore.rn3c)
let rep_r3n4 = v(xdut.xcore.rn3c)-v(xdut.hn)
let rep_r4n1 = v(xdut.xcore.b5p)-v(xdut.xcore.rn4a)
let rep_r4n2 = v(xdut.xcore.rn4a)-v(xdut.xcore.rn4b)
let rep_r4n3 = v(xdut.xcore.rn4b)-v(xdut.xcore.rn4c)
let rep_r4n4 = v(xdut.xcore.rn4c)-v(xdut.hn)
let rep_r5n1 = v(xdut.xcore.b5p)-v(xdut.xcore.rn5a)
let rep_r5n2 = v(xdut.xcore.rn5a)-v(xdut.xcore.rn5b)
let rep_r5n3 = v(xdut.xcore.rn5b)-v(xdut.xcore.rn5c)
let rep_r5n4 = v(xdut.xcore.rn5c)-v(xdut.hn)
let rep_r6n1 = v(xdut.xcore.b5p)-v(xdut.xcore.rn6a)
let rep_r6n2 = v(xdut.xcore.rn6a)-v(xdut.xcore.rn6b)
let rep_r6n3 = v(xdut.xcore.rn6b)-v(xdut.xcore.rn6c)
let rep_r6n4 = v(xdut.xcore.rn6c)-v(xdut.hn)
let vce_r1p1 = rep_r1p1
let vce_r1p2 = rep_r1p2
let vce_r1p3 = rep_r1p3
let vce_r1p4 = rep_r1p4
let vce_r2p1 = rep_r2p1
let vce_r2p2 = rep_r2p2
let vce_r2p3 = rep_r2p3
let vce_r2p4 = rep_r2p4
let vce_r3p1 = rep_r3p1
let vce_r3p2 = rep_r3p2
let vce_r3p3 = rep_r3p3
let vce_r3p4 = rep_r3p4
let vce_r4p1 = rep_r4p1
let vce_r4p2 = rep_r4p2
let vce_r4p3 = rep_r4p3
let vce_r4p4 = rep_r4p4
let vce_r5p1 = rep_r5p1
let vce_r5p2 = rep_r5p2
let vce_r5p3 = rep_r5p3
let vce_r5p4 = rep_r5p4
let vce_r6p1 = rep_r6p1
let vce_r6p2 = rep_r6p2
let vce_r6p3 = rep_r6p3
let vce_r6p4 = rep_r6p4
let vce_r1n1 = rep_r1n1
let vce_r1n2 = rep_r1n2
let vce_r1n3 = rep_r1n3
let vce_r1n4 = rep_r1n4
let vce_r2n1 = rep_r2n1
let vce_r2n2 = rep_r2n2
let vce_r2n3 = rep_r2n3
let vce_r2n4 = rep_r2n4
let vce_r3n1 = rep_r3n1
let vce_r3n2 = rep_r3n2
let vce_r3n3 = rep_r3n3
let vce_r3n4 = rep_r3n4
let vce_r4n1 = rep_r4n1
let vce_r4n2 = rep_r4n2
let vce_r4n3 = rep_r4n3
let vce_r4n4 = rep_r4n4
let vce_r5n1 = rep_r5n1
let vce_r5n2 = rep_r5n2
let vce_r5n3 = rep_r5n3
let vce_r5n4 = rep_r5n4
let vce_r6n1 = rep_r6n1
let vce_r6n2 = rep_r6n2
let vce_r6n3 = rep_r6n3
let vce_r6n4 = rep_r6n4


* collector-emitter, level diodes and output followers

let vce_qdb = v(xdut.xclk.db)-v(xdut.samp)
let vce_qop = v(xdut.xout.vr8)-v(voutp)
let vce_qon = v(xdut.xout.vr8)-v(voutn)
let vcehv_qr8 = v(vcc)-v(xdut.xout.vr8)

* sink headroom
let head_tailp = v(xdut.xcore.tailp)
let head_tailn = v(xdut.xcore.tailn)
let head_outp = v(voutp)
let head_outn = v(voutn)
let head_vr8 = v(xdut.xout.vr8)
let head_r8 = v(xdut.xout.r8)
let head_clktail = v(xdut.xclk.tc)
let head_samp = v(xdut.samp)
let head_hold = v(xdut.hold)

* base-collector of on devices
let vbc_q5p = v(xdut.xcore.b5p)-v(xdut.ap)
let vbc_q5n = v(xdut.xcore.b5n)-v(xdut.an)
let vbc_q7p = v(xdut.samp)-v(xdut.hp)
let vbc_q7n = v(xdut.samp)-v(xdut.hn)
let vbc_qop = v(xdut.hp)-v(xdut.xout.vr8)
let vbc_qon = v(xdut.hn)-v(xdut.xout.vr8)
let vbc_qr8 = v(xdut.xout.r8)-v(vcc)

* base-emitter of devices off in hold
let offh_q5p = v(xdut.xcore.b5p)-v(xdut.hp)
let offh_q5n = v(xdut.xcore.b5n)-v(xdut.hn)
let offh_q7p = v(xdut.samp)-v(xdut.xcore.tailp)
let offh_q7n = v(xdut.samp)-v(xdut.xcore.tailn)

* names written beside each bench's own columns
set probelist = ( vce_q5p vce_q5n vcehv_q7p vcehv_q7n rep_r1p1 rep_r1p2 rep_r1p3 rep_r1p4 rep_r2p1 rep_r2p2 rep_r2p3 rep_r2p4 rep_r3p1 rep_r3p2 rep_r3p3 rep_r3p4 rep_r4p1 rep_r4p2 rep_r4p3 rep_r4p4 rep_r5p1 rep_r5p2 rep_r5p3 rep_r5p4 rep_r6p1 rep_r6p2 rep_r6p3 rep_r6p4 rep_r1n1 rep_r1n2 rep_r1n3 rep_r1n4 rep_r2n1 rep_r2n2 rep_r2n3 rep_r2n4 rep_r3n1 rep_r3n2 rep_r3n3 rep_r3n4 rep_r4n1 rep_r4n2 rep_r4n3 rep_r4n4 rep_r5n1 rep_r5n2 rep_r5n3 rep_r5n4 rep_r6n1 rep_r6n2 rep_r6n3 rep_r6n4 vce_r1p1 vce_r1p2 vce_r1p3 vce_r1p4 vce_r2p1 vce_r2p2 vce_r2p3 vce_r2p4 vce_r3p1 vce_r3p2 vce_r3p3 vce_r3p4 vce_r4p1 vce_r4p2 vce_r4p3 vce_r4p4 vce_r5p1 vce_r5p2 vce_r5p3 vce_r5p4 vce_r6p1 vce_r6p2 vce_r6p3 vce_r6p4 vce_r1n1 vce_r1n2 vce_r1n3 vce_r1n4 vce_r2n1 vce_r2n2 vce_r2n3 vce_r2n4 vce_r3n1 vce_r3n2 vce_r3n3 vce_r3n4 vce_r4n1 vce_r4n2 vce_r4n3 vce_r4n4 vce_r5n1 vce_r5n2 vce_r5n3 vce_r5n4 vce_r6n1 vce_r6n2 vce_r6n3 vce_r6n4 vce_qdb vce_qop vce_qon vcehv_qr8 head_tailp head_tailn head_outp head_outn head_vr8 head_r8 head_clktail head_samp head_hold vbc_q5p vbc_q5n vbc_q7p vbc_q7n vbc_qop vbc_qon vbc_qr8 offh_q5p offh_q5n offh_q7p offh_q7n )
.endc
