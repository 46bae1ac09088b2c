* operating-point guesses, written by scripts/nodesets.py from the tt operating point of the first cut
* The guesses for the replica mid-nodes were taken out when the strings moved to node A.
.nodeset v(xdut.an)={vdd-0.603} v(xdut.ap)={vdd-0.603} v(xdut.bloop)={vdd-0.918} v(xdut.hn)={vdd-1.407} v(xdut.hold)=0.832
.nodeset v(xdut.hp)={vdd-1.407} v(xdut.nb)=0.832 v(xdut.pb)={vdd-1.043} v(xdut.samp)={vdd-1.542} v(xdut.vcas)={vdd-0.597}
.nodeset v(xdut.xbias.cascode)=1.606 v(xdut.xbias.detect)={vdd-0.948} v(xdut.xbias.left)=0.755 v(xdut.xbias.level)={vdd-1.602} v(xdut.xbias.mirror)=0.725
.nodeset v(xdut.xbias.right)=0.761 v(xdut.xbias.sense)=0.679 v(xdut.xbias.sense_emitter)=0.060 v(xdut.xbias.startup)={vdd-0.009} v(xdut.xbias.tail)=0.110
.nodeset v(xdut.xclk.ca)=0.577 v(xdut.xclk.cb)=1.216 v(xdut.xclk.da)={vdd-1.379} v(xdut.xclk.db)={vdd-0.714} v(xdut.xclk.tc)=0.493
.nodeset v(xdut.xclk.vcg)=1.612 v(xdut.xclk.vref)=0.647 v(xdut.xcore.b5n)={vdd-0.605} v(xdut.xcore.b5p)={vdd-0.605}
.nodeset v(xdut.xcore.tailn)=0.909 v(xdut.xcore.tailp)=0.909 v(xdut.xin.cn)={vdd-1.604} v(xdut.xin.cp)={vdd-1.604} v(xdut.xin.en)=0.832
.nodeset v(xdut.xin.ep)=0.832 v(xdut.xout.r8)={vdd-0.583} v(xdut.xout.vr8)={vdd-1.396}
