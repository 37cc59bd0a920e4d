* Feedback divider state: master of the CML stage and every TSPC stage set, so fb rises one
* chain delay after the tank's first crossing
.ic v(xpll.xfbdiv.xcml.mp)={vdd} v(xpll.xfbdiv.xcml.mn)={vdd-0.4}
.ic v(xpll.xfbdiv.c2p)={vdd-0.4} v(xpll.xfbdiv.c2n)={vdd}
.ic v(xpll.xfbdiv.xdiv2.q)={vdd} v(xpll.xfbdiv.xdiv2.s1)=0 v(xpll.xfbdiv.xdiv2.s2)={vdd}
.ic v(xpll.xfbdiv.xdiv8.x1.q)={vdd} v(xpll.xfbdiv.xdiv8.x1.s1)=0 v(xpll.xfbdiv.xdiv8.x1.s2)={vdd}
.ic v(xpll.xfbdiv.xdiv8.x2.q)={vdd} v(xpll.xfbdiv.xdiv8.x2.s1)=0 v(xpll.xfbdiv.xdiv8.x2.s2)={vdd}
.ic v(xpll.xfbdiv.xdiv8.x3.q)={vdd} v(xpll.xfbdiv.xdiv8.x3.s1)=0 v(xpll.xfbdiv.xdiv8.x3.s2)={vdd}
