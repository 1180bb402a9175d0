* The servo benches' start for their operating point (offset, tpd, model_tr, model_check).
* A .nodeset from a nominal run at ss_cold (1.05 V): without it the loop's first operating point
* needed source stepping at ss_cold, or failed.
.nodeset v(xdut.vbn)=0.74 v(xdut.xbias.vpg)=0.63 v(xdut.xbias.nr)=0.05 v(xdut.xbias.rx)=0.37
+ v(xdut.rdy)={vdd} v(xdut.xch.d)=0.72 v(xdut.xch.o2p)=1.335 v(xdut.xch.o2n)=1.335 v(xdut.xch.xpre.o1p)=1.38
+ v(xdut.xch.xpre.o1n)=1.38 v(xdut.xch.xd2s.t)=0.6 v(xdut.xch.xd2s.a)=0.79 v(xdut.xch.xd2s.b)=0.79
+ v(xdut.xch.xd2s.c)=0.87 v(out)={vdd/2} v(vdn)=0
* zt_uvlo's delay node held at VDD, its settled value. Its hysteresis folds the source-stepping
* path at V_on, where VOK jumps and OUT with it, so the servo's operating point failed at some
* corners and samples (gmin and source stepping both gave up). These benches keep VDD steady
* above V_on, where Z sits at VDD through MC1 and MC2 and OK is the only state, so the source
* carries no current and changes no figure.
bzhold xdut.xuvlo.z 0 v = v(vdd)
