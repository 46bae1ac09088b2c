* device probes of the whole track-and-hold
* written by scripts/probes.py from the cells; run it after a change of any cell

.save v(vcc) v(vinn) v(vinp) v(voutn) v(voutp) v(xdut.an)
.save v(xdut.ap) v(xdut.hn) v(xdut.hold) v(xdut.hp) v(xdut.samp) v(xdut.xbias.left)
.save v(xdut.xbias.right) v(xdut.xbias.sense) v(xdut.xbias.sense_emitter) v(xdut.xbias.tail) v(xdut.xclk.db) v(xdut.xclk.tc)
.save v(xdut.xcore.b5n) v(xdut.xcore.b5p) v(xdut.xcore.rn1a) v(xdut.xcore.rn1b) v(xdut.xcore.rn1c) v(xdut.xcore.rn1d)
.save v(xdut.xcore.rn2a) v(xdut.xcore.rn2b) v(xdut.xcore.rn2c) v(xdut.xcore.rn2d) v(xdut.xcore.rn3a) v(xdut.xcore.rn3b)
.save v(xdut.xcore.rn3c) v(xdut.xcore.rn3d) v(xdut.xcore.rn4a) v(xdut.xcore.rn4b) v(xdut.xcore.rn4c) v(xdut.xcore.rn4d)
.save v(xdut.xcore.rn5a) v(xdut.xcore.rn5b) v(xdut.xcore.rn5c) v(xdut.xcore.rn5d) v(xdut.xcore.rn6a) v(xdut.xcore.rn6b)
.save v(xdut.xcore.rn6c) v(xdut.xcore.rn6d) v(xdut.xcore.rp1a) v(xdut.xcore.rp1b) v(xdut.xcore.rp1c) v(xdut.xcore.rp1d)
.save v(xdut.xcore.rp2a) v(xdut.xcore.rp2b) v(xdut.xcore.rp2c) v(xdut.xcore.rp2d) v(xdut.xcore.rp3a) v(xdut.xcore.rp3b)
.save v(xdut.xcore.rp3c) v(xdut.xcore.rp3d) v(xdut.xcore.rp4a) v(xdut.xcore.rp4b) v(xdut.xcore.rp4c) v(xdut.xcore.rp4d)
.save v(xdut.xcore.rp5a) v(xdut.xcore.rp5b) v(xdut.xcore.rp5c) v(xdut.xcore.rp5d) v(xdut.xcore.rp6a) v(xdut.xcore.rp6b)
.save v(xdut.xcore.rp6c) v(xdut.xcore.rp6d) v(xdut.xcore.tailn) v(xdut.xcore.tailp) v(xdut.xcore.tn) v(xdut.xcore.tp)
.save v(xdut.xin.cn) v(xdut.xin.cp) v(xdut.xin.en) v(xdut.xin.ep) v(xdut.xout.r8) v(xdut.xout.vr8)

.control

* collector-emitter, th_bias
let vce_bias_q1 = v(xdut.xbias.left)
let vce_bias_q2 = v(xdut.xbias.right)-v(xdut.xbias.tail)
let vce_bias_q3 = v(xdut.xbias.right)-v(xdut.xbias.tail)
let vce_bias_q4 = v(xdut.xbias.right)-v(xdut.xbias.tail)
let vce_bias_q5 = v(xdut.xbias.right)-v(xdut.xbias.tail)
let vce_bias_q6 = v(xdut.xbias.right)-v(xdut.xbias.tail)
let vce_bias_q7 = v(xdut.xbias.right)-v(xdut.xbias.tail)
let vce_bias_q8 = v(xdut.xbias.sense)-v(xdut.xbias.sense_emitter)

* collector-emitter, th_clkshift
let vce_clk_qdb = v(xdut.xclk.db)-v(xdut.samp)

* collector-emitter, th_inbuf
let vce_in_q1_1 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_2 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_3 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_4 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_5 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_6 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_7 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_8 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_9 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q1_10 = v(xdut.xin.cp)-v(xdut.xin.ep)
let vce_in_q2_1 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_2 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_3 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_4 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_5 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_6 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_7 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_8 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_9 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_q2_10 = v(xdut.xin.cn)-v(xdut.xin.en)
let vce_in_dcp = v(xdut.xin.cp)-v(vinp)
let vce_in_dcn = v(xdut.xin.cn)-v(vinn)

* collector-emitter, th_core
let vce_core_q5p_1 = v(xdut.ap)-v(xdut.hp)
let vce_core_q5p_2 = v(xdut.ap)-v(xdut.hp)
let vce_core_q5p_3 = v(xdut.ap)-v(xdut.hp)
let vce_core_q5p_4 = v(xdut.ap)-v(xdut.hp)
let vce_core_q5n_1 = v(xdut.an)-v(xdut.hn)
let vce_core_q5n_2 = v(xdut.an)-v(xdut.hn)
let vce_core_q5n_3 = v(xdut.an)-v(xdut.hn)
let vce_core_q5n_4 = v(xdut.an)-v(xdut.hn)
let vcehv_core_q7p_1 = v(xdut.hp)-v(xdut.xcore.tailp)
let vcehv_core_q7p_2 = v(xdut.hp)-v(xdut.xcore.tailp)
let vcehv_core_q7n_1 = v(xdut.hn)-v(xdut.xcore.tailn)
let vcehv_core_q7n_2 = v(xdut.hn)-v(xdut.xcore.tailn)
let vce_core_r1p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp1a)
let rep_core_r1p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp1a)
let vce_core_r1p2 = v(xdut.xcore.rp1a)-v(xdut.xcore.rp1b)
let rep_core_r1p2 = v(xdut.xcore.rp1a)-v(xdut.xcore.rp1b)
let vce_core_r1p3 = v(xdut.xcore.rp1b)-v(xdut.xcore.rp1c)
let rep_core_r1p3 = v(xdut.xcore.rp1b)-v(xdut.xcore.rp1c)
let vce_core_r1p4 = v(xdut.xcore.rp1c)-v(xdut.xcore.rp1d)
let rep_core_r1p4 = v(xdut.xcore.rp1c)-v(xdut.xcore.rp1d)
let vce_core_r1p5 = v(xdut.xcore.rp1d)-v(xdut.hp)
let rep_core_r1p5 = v(xdut.xcore.rp1d)-v(xdut.hp)
let vce_core_r2p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp2a)
let rep_core_r2p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp2a)
let vce_core_r2p2 = v(xdut.xcore.rp2a)-v(xdut.xcore.rp2b)
let rep_core_r2p2 = v(xdut.xcore.rp2a)-v(xdut.xcore.rp2b)
let vce_core_r2p3 = v(xdut.xcore.rp2b)-v(xdut.xcore.rp2c)
let rep_core_r2p3 = v(xdut.xcore.rp2b)-v(xdut.xcore.rp2c)
let vce_core_r2p4 = v(xdut.xcore.rp2c)-v(xdut.xcore.rp2d)
let rep_core_r2p4 = v(xdut.xcore.rp2c)-v(xdut.xcore.rp2d)
let vce_core_r2p5 = v(xdut.xcore.rp2d)-v(xdut.hp)
let rep_core_r2p5 = v(xdut.xcore.rp2d)-v(xdut.hp)
let vce_core_r3p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp3a)
let rep_core_r3p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp3a)
let vce_core_r3p2 = v(xdut.xcore.rp3a)-v(xdut.xcore.rp3b)
let rep_core_r3p2 = v(xdut.xcore.rp3a)-v(xdut.xcore.rp3b)
let vce_core_r3p3 = v(xdut.xcore.rp3b)-v(xdut.xcore.rp3c)
let rep_core_r3p3 = v(xdut.xcore.rp3b)-v(xdut.xcore.rp3c)
let vce_core_r3p4 = v(xdut.xcore.rp3c)-v(xdut.xcore.rp3d)
let rep_core_r3p4 = v(xdut.xcore.rp3c)-v(xdut.xcore.rp3d)
let vce_core_r3p5 = v(xdut.xcore.rp3d)-v(xdut.hp)
let rep_core_r3p5 = v(xdut.xcore.rp3d)-v(xdut.hp)
let vce_core_r4p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp4a)
let rep_core_r4p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp4a)
let vce_core_r4p2 = v(xdut.xcore.rp4a)-v(xdut.xcore.rp4b)
let rep_core_r4p2 = v(xdut.xcore.rp4a)-v(xdut.xcore.rp4b)
let vce_core_r4p3 = v(xdut.xcore.rp4b)-v(xdut.xcore.rp4c)
let rep_core_r4p3 = v(xdut.xcore.rp4b)-v(xdut.xcore.rp4c)
let vce_core_r4p4 = v(xdut.xcore.rp4c)-v(xdut.xcore.rp4d)
let rep_core_r4p4 = v(xdut.xcore.rp4c)-v(xdut.xcore.rp4d)
let vce_core_r4p5 = v(xdut.xcore.rp4d)-v(xdut.hp)
let rep_core_r4p5 = v(xdut.xcore.rp4d)-v(xdut.hp)
let vce_core_r5p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp5a)
let rep_core_r5p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp5a)
let vce_core_r5p2 = v(xdut.xcore.rp5a)-v(xdut.xcore.rp5b)
let rep_core_r5p2 = v(xdut.xcore.rp5a)-v(xdut.xcore.rp5b)
let vce_core_r5p3 = v(xdut.xcore.rp5b)-v(xdut.xcore.rp5c)
let rep_core_r5p3 = v(xdut.xcore.rp5b)-v(xdut.xcore.rp5c)
let vce_core_r5p4 = v(xdut.xcore.rp5c)-v(xdut.xcore.rp5d)
let rep_core_r5p4 = v(xdut.xcore.rp5c)-v(xdut.xcore.rp5d)
let vce_core_r5p5 = v(xdut.xcore.rp5d)-v(xdut.hp)
let rep_core_r5p5 = v(xdut.xcore.rp5d)-v(xdut.hp)
let vce_core_r6p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp6a)
let rep_core_r6p1 = v(xdut.xcore.tp)-v(xdut.xcore.rp6a)
let vce_core_r6p2 = v(xdut.xcore.rp6a)-v(xdut.xcore.rp6b)
let rep_core_r6p2 = v(xdut.xcore.rp6a)-v(xdut.xcore.rp6b)
let vce_core_r6p3 = v(xdut.xcore.rp6b)-v(xdut.xcore.rp6c)
let rep_core_r6p3 = v(xdut.xcore.rp6b)-v(xdut.xcore.rp6c)
let vce_core_r6p4 = v(xdut.xcore.rp6c)-v(xdut.xcore.rp6d)
let rep_core_r6p4 = v(xdut.xcore.rp6c)-v(xdut.xcore.rp6d)
let vce_core_r6p5 = v(xdut.xcore.rp6d)-v(xdut.hp)
let rep_core_r6p5 = v(xdut.xcore.rp6d)-v(xdut.hp)
let vce_core_r1n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn1a)
let rep_core_r1n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn1a)
let vce_core_r1n2 = v(xdut.xcore.rn1a)-v(xdut.xcore.rn1b)
let rep_core_r1n2 = v(xdut.xcore.rn1a)-v(xdut.xcore.rn1b)
let vce_core_r1n3 = v(xdut.xcore.rn1b)-v(xdut.xcore.rn1c)
let rep_core_r1n3 = v(xdut.xcore.rn1b)-v(xdut.xcore.rn1c)
let vce_core_r1n4 = v(xdut.xcore.rn1c)-v(xdut.xcore.rn1d)
let rep_core_r1n4 = v(xdut.xcore.rn1c)-v(xdut.xcore.rn1d)
let vce_core_r1n5 = v(xdut.xcore.rn1d)-v(xdut.hn)
let rep_core_r1n5 = v(xdut.xcore.rn1d)-v(xdut.hn)
let vce_core_r2n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn2a)
let rep_core_r2n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn2a)
let vce_core_r2n2 = v(xdut.xcore.rn2a)-v(xdut.xcore.rn2b)
let rep_core_r2n2 = v(xdut.xcore.rn2a)-v(xdut.xcore.rn2b)
let vce_core_r2n3 = v(xdut.xcore.rn2b)-v(xdut.xcore.rn2c)
let rep_core_r2n3 = v(xdut.xcore.rn2b)-v(xdut.xcore.rn2c)
let vce_core_r2n4 = v(xdut.xcore.rn2c)-v(xdut.xcore.rn2d)
let rep_core_r2n4 = v(xdut.xcore.rn2c)-v(xdut.xcore.rn2d)
let vce_core_r2n5 = v(xdut.xcore.rn2d)-v(xdut.hn)
let rep_core_r2n5 = v(xdut.xcore.rn2d)-v(xdut.hn)
let vce_core_r3n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn3a)
let rep_core_r3n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn3a)
let vce_core_r3n2 = v(xdut.xcore.rn3a)-v(xdut.xcore.rn3b)
let rep_core_r3n2 = v(xdut.xcore.rn3a)-v(xdut.xcore.rn3b)
let vce_core_r3n3 = v(xdut.xcore.rn3b)-v(xdut.xcore.rn3c)
let rep_core_r3n3 = v(xdut.xcore.rn3b)-v(xdut.xcore.rn3c)
let vce_core_r3n4 = v(xdut.xcore.rn3c)-v(xdut.xcore.rn3d)
let rep_core_r3n4 = v(xdut.xcore.rn3c)-v(xdut.xcore.rn3d)
let vce_core_r3n5 = v(xdut.xcore.rn3d)-v(xdut.hn)
let rep_core_r3n5 = v(xdut.xcore.rn3d)-v(xdut.hn)
let vce_core_r4n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn4a)
let rep_core_r4n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn4a)
let vce_core_r4n2 = v(xdut.xcore.rn4a)-v(xdut.xcore.rn4b)
let rep_core_r4n2 = v(xdut.xcore.rn4a)-v(xdut.xcore.rn4b)
let vce_core_r4n3 = v(xdut.xcore.rn4b)-v(xdut.xcore.rn4c)
let rep_core_r4n3 = v(xdut.xcore.rn4b)-v(xdut.xcore.rn4c)
let vce_core_r4n4 = v(xdut.xcore.rn4c)-v(xdut.xcore.rn4d)
let rep_core_r4n4 = v(xdut.xcore.rn4c)-v(xdut.xcore.rn4d)
let vce_core_r4n5 = v(xdut.xcore.rn4d)-v(xdut.hn)
let rep_core_r4n5 = v(xdut.xcore.rn4d)-v(xdut.hn)
let vce_core_r5n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn5a)
let rep_core_r5n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn5a)
let vce_core_r5n2 = v(xdut.xcore.rn5a)-v(xdut.xcore.rn5b)
let rep_core_r5n2 = v(xdut.xcore.rn5a)-v(xdut.xcore.rn5b)
let vce_core_r5n3 = v(xdut.xcore.rn5b)-v(xdut.xcore.rn5c)
let rep_core_r5n3 = v(xdut.xcore.rn5b)-v(xdut.xcore.rn5c)
let vce_core_r5n4 = v(xdut.xcore.rn5c)-v(xdut.xcore.rn5d)
let rep_core_r5n4 = v(xdut.xcore.rn5c)-v(xdut.xcore.rn5d)
let vce_core_r5n5 = v(xdut.xcore.rn5d)-v(xdut.hn)
let rep_core_r5n5 = v(xdut.xcore.rn5d)-v(xdut.hn)
let vce_core_r6n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn6a)
let rep_core_r6n1 = v(xdut.xcore.tn)-v(xdut.xcore.rn6a)
let vce_core_r6n2 = v(xdut.xcore.rn6a)-v(xdut.xcore.rn6b)
let rep_core_r6n2 = v(xdut.xcore.rn6a)-v(xdut.xcore.rn6b)
let vce_core_r6n3 = v(xdut.xcore.rn6b)-v(xdut.xcore.rn6c)
let rep_core_r6n3 = v(xdut.xcore.rn6b)-v(xdut.xcore.rn6c)
let vce_core_r6n4 = v(xdut.xcore.rn6c)-v(xdut.xcore.rn6d)
let rep_core_r6n4 = v(xdut.xcore.rn6c)-v(xdut.xcore.rn6d)
let vce_core_r6n5 = v(xdut.xcore.rn6d)-v(xdut.hn)
let rep_core_r6n5 = v(xdut.xcore.rn6d)-v(xdut.hn)

* collector-emitter, th_outbuf
let vcehv_out_qr8 = v(vcc)-v(xdut.xout.vr8)
let vce_out_qop1 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qop2 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qop3 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qop4 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qop5 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qop6 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qop7 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qop8 = v(xdut.xout.vr8)-v(voutp)
let vce_out_qon1 = v(xdut.xout.vr8)-v(voutn)
let vce_out_qon2 = v(xdut.xout.vr8)-v(voutn)
let vce_out_qon3 = v(xdut.xout.vr8)-v(voutn)
let vce_out_qon4 = v(xdut.xout.vr8)-v(voutn)
let vce_out_qon5 = v(xdut.xout.vr8)-v(voutn)
let vce_out_qon6 = v(xdut.xout.vr8)-v(voutn)
let vce_out_qon7 = v(xdut.xout.vr8)-v(voutn)
let vce_out_qon8 = v(xdut.xout.vr8)-v(voutn)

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
set probelist = ( vce_bias_q1 vce_bias_q2 vce_bias_q3 vce_bias_q4 vce_bias_q5 vce_bias_q6 vce_bias_q7 vce_bias_q8 vce_clk_qdb vce_in_q1_1 vce_in_q1_2 vce_in_q1_3 vce_in_q1_4 vce_in_q1_5 vce_in_q1_6 vce_in_q1_7 vce_in_q1_8 vce_in_q1_9 vce_in_q1_10 vce_in_q2_1 vce_in_q2_2 vce_in_q2_3 vce_in_q2_4 vce_in_q2_5 vce_in_q2_6 vce_in_q2_7 vce_in_q2_8 vce_in_q2_9 vce_in_q2_10 vce_in_dcp vce_in_dcn vce_core_q5p_1 vce_core_q5p_2 vce_core_q5p_3 vce_core_q5p_4 vce_core_q5n_1 vce_core_q5n_2 vce_core_q5n_3 vce_core_q5n_4 vcehv_core_q7p_1 vcehv_core_q7p_2 vcehv_core_q7n_1 vcehv_core_q7n_2 vce_core_r1p1 rep_core_r1p1 vce_core_r1p2 rep_core_r1p2 vce_core_r1p3 rep_core_r1p3 vce_core_r1p4 rep_core_r1p4 vce_core_r1p5 rep_core_r1p5 vce_core_r2p1 rep_core_r2p1 vce_core_r2p2 rep_core_r2p2 vce_core_r2p3 rep_core_r2p3 vce_core_r2p4 rep_core_r2p4 vce_core_r2p5 rep_core_r2p5 vce_core_r3p1 rep_core_r3p1 vce_core_r3p2 rep_core_r3p2 vce_core_r3p3 rep_core_r3p3 vce_core_r3p4 rep_core_r3p4 vce_core_r3p5 rep_core_r3p5 vce_core_r4p1 rep_core_r4p1 vce_core_r4p2 rep_core_r4p2 vce_core_r4p3 rep_core_r4p3 vce_core_r4p4 rep_core_r4p4 vce_core_r4p5 rep_core_r4p5 vce_core_r5p1 rep_core_r5p1 vce_core_r5p2 rep_core_r5p2 vce_core_r5p3 rep_core_r5p3 vce_core_r5p4 rep_core_r5p4 vce_core_r5p5 rep_core_r5p5 vce_core_r6p1 rep_core_r6p1 vce_core_r6p2 rep_core_r6p2 vce_core_r6p3 rep_core_r6p3 vce_core_r6p4 rep_core_r6p4 vce_core_r6p5 rep_core_r6p5 vce_core_r1n1 rep_core_r1n1 vce_core_r1n2 rep_core_r1n2 vce_core_r1n3 rep_core_r1n3 vce_core_r1n4 rep_core_r1n4 vce_core_r1n5 rep_core_r1n5 vce_core_r2n1 rep_core_r2n1 vce_core_r2n2 rep_core_r2n2 vce_core_r2n3 rep_core_r2n3 vce_core_r2n4 rep_core_r2n4 vce_core_r2n5 rep_core_r2n5 vce_core_r3n1 rep_core_r3n1 vce_core_r3n2 rep_core_r3n2 vce_core_r3n3 rep_core_r3n3 vce_core_r3n4 rep_core_r3n4 vce_core_r3n5 rep_core_r3n5 vce_core_r4n1 rep_core_r4n1 vce_core_r4n2 rep_core_r4n2 vce_core_r4n3 rep_core_r4n3 vce_core_r4n4 rep_core_r4n4 vce_core_r4n5 rep_core_r4n5 vce_core_r5n1 rep_core_r5n1 vce_core_r5n2 rep_core_r5n2 vce_core_r5n3 rep_core_r5n3 vce_core_r5n4 rep_core_r5n4 vce_core_r5n5 rep_core_r5n5 vce_core_r6n1 rep_core_r6n1 vce_core_r6n2 rep_core_r6n2 vce_core_r6n3 rep_core_r6n3 vce_core_r6n4 rep_core_r6n4 vce_core_r6n5 rep_core_r6n5 vcehv_out_qr8 vce_out_qop1 vce_out_qop2 vce_out_qop3 vce_out_qop4 vce_out_qop5 vce_out_qop6 vce_out_qop7 vce_out_qop8 vce_out_qon1 vce_out_qon2 vce_out_qon3 vce_out_qon4 vce_out_qon5 vce_out_qon6 vce_out_qon7 vce_out_qon8 head_tailp head_tailn head_outp head_outn head_vr8 head_r8 head_clktail head_samp head_hold vbc_q5p vbc_q5n vbc_q7p vbc_q7n vbc_qop vbc_qon vbc_qr8 offh_q5p offh_q5n offh_q7p offh_q7n )
.endc
