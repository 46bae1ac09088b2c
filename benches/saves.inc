* saved nodes of the transient benches
.save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vcc) i(vcc)
.save v(xdut.ap) v(xdut.an) v(xdut.hp) v(xdut.hn) v(xdut.samp) v(xdut.hold)
.save v(xdut.xclk.da) v(xdut.xclk.db) v(xdut.xclk.tc) v(xdut.xout.r8) v(xdut.xout.vr8)
.save v(xdut.xcore.b5p) v(xdut.xcore.b5n) v(xdut.hp) v(xdut.hn) v(xdut.xcore.tailp) v(xdut.xcore.tailn)
.save v(xdut.xcore.rp1a) v(xdut.xcore.rp1b) v(xdut.xcore.rp1c) v(xdut.xcore.rp2a) v(xdut.xcore.rp2b) v(xdut.xcore.rp2c) v(xdut.xcore.rp3a) v(xdut.xcore.rp3b) v(xdut.xcore.rp3c) v(xdut.xcore.rp4a) v(xdut.xcore.rp4b) v(xdut.xcore.rp4c) v(xdut.xcore.rp5a) v(xdut.xcore.rp5b) v(xdut.xcore.rp5c) v(xdut.xcore.rp6a) v(xdut.xcore.rp6b) v(xdut.xcore.rp6c)
.save v(xdut.xcore.rn1a) v(xdut.xcore.rn1b) v(xdut.xcore.rn1c) v(xdut.xcore.rn2a) v(xdut.xcore.rn2b) v(xdut.xcore.rn2c) v(xdut.xcore.rn3a) v(xdut.xcore.rn3b) v(xdut.xcore.rn3c) v(xdut.xcore.rn4a) v(xdut.xcore.rn4b) v(xdut.xcore.rn4c) v(xdut.xcore.rn5a) v(xdut.xcore.rn5b) v(xdut.xcore.rn5c) v(xdut.xcore.rn6a) v(xdut.xcore.rn6b) v(xdut.xcore.rn6c)
