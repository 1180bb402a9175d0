* operating-point start of the dual servo benches, both channels, as benches/servo_start.spice
.nodeset v(xdut.vbn)=0.74 v(xdut.xbias.vpg)=0.63 v(xdut.xbias.nr)=0.05 v(xdut.xbias.rx)=0.37
+ v(xdut.rdy)={vdd} v(xdut.xch.d)=0.72 v(xdut.xch.o2p)=1.335 v(xdut.xch.o2n)=1.335
+ v(xdut.xch.xpre.o1p)=1.38 v(xdut.xch.xpre.o1n)=1.38 v(xdut.xch.xd2s.t)=0.6 v(xdut.xch.xd2s.a)=0.79
+ v(xdut.xch.xd2s.b)=0.79 v(xdut.xch.xd2s.c)=0.87 v(xdut.xoc.d)=0.72 v(xdut.xoc.o2p)=1.335
+ v(xdut.xoc.o2n)=1.335 v(xdut.xoc.xpre.o1p)=1.38 v(xdut.xoc.xpre.o1n)=1.38 v(xdut.xoc.xd2s.t)=0.6
+ v(xdut.xoc.xd2s.a)=0.79 v(xdut.xoc.xd2s.b)=0.79 v(xdut.xoc.xd2s.c)=0.87 v(xdut.tailoc)=0
+ v(xdut.xen.g)={vdd} v(xdut.xen.w)={vdd} v(vdn)=0
* zt_uvlo's delay node held at VDD, its settled value (benches/servo_start.spice gives the reason)
bzhold xdut.xuvlo.z 0 v = v(vdd)
