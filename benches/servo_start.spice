* The servo benches' starting point for their operating point (offset, tpd, model_tr,
* model_check), from a nominal run at ss_cold (1.05 V). Without it the loop's first operating
* point needed source stepping at ss_cold, or failed. zt_uvlo starts in its supply-good state,
* the only one at the corner's supply: without its nodes some mismatch samples at ff_cold still
* failed gmin and source stepping.
.nodeset v(xdut.vbn)=0.74 v(xdut.xbias.vpg)=0.63 v(xdut.xbias.nr)=0.05 v(xdut.xbias.rx)=0.37
+ v(xdut.rdy)={vdd} v(xdut.d)=0.72 v(xdut.o2p)=1.335 v(xdut.o2n)=1.335 v(xdut.xpre.o1p)=1.38
+ v(xdut.xpre.o1n)=1.38 v(xdut.xd2s.t)=0.6 v(xdut.xd2s.a)=0.79 v(xdut.xd2s.b)=0.79
+ v(xdut.xd2s.c)=0.87 v(out)={vdd/2} v(vdn)=0
+ v(xdut.vok)={vdd} v(xdut.xuvlo.ok)={vdd} v(xdut.xuvlo.okb)=0 v(xdut.xuvlo.z)={vdd}
+ v(xdut.xuvlo.zb)=0
