* saved nodes of the transient benches, beside those of probes.inc
.save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vcc) i(vcc)
.save v(xdut.ap) v(xdut.an) v(xdut.hp) v(xdut.hn) v(xdut.samp) v(xdut.hold)
.save v(xdut.xclk.da) v(xdut.xclk.db) v(xdut.xclk.tc) v(xdut.xout.r8) v(xdut.xout.vr8)
.save v(xdut.xcore.b5p) v(xdut.xcore.b5n) v(xdut.xcore.tailp) v(xdut.xcore.tailn)
