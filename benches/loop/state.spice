* Feedback divider state: fb first rises at the 16th rising edge of the CML output
* cmldiv2 holds its master high and its output low, and the converter's coupled inputs start
* where that output puts them. Every TSPC stage starts with its output high and falls on its
* first clock edge, so fb falls at the 8th c2 edge and rises at the 16th, when the tank and the
* chain have settled. Its first period is then 32 oscillator cycles at every corner.
.ic v(xpll.xfbdiv.xcml.mp)={vdd} v(xpll.xfbdiv.xcml.mn)={vdd-0.4}
.ic v(xpll.xfbdiv.c2p)={vdd-0.4} v(xpll.xfbdiv.c2n)={vdd}
.ic v(xpll.xfbdiv.xconv.a0)={vdd/2+0.2} v(xpll.xfbdiv.xconv.b0)={vdd/2-0.2}
.ic v(xpll.xfbdiv.xdiv2.q)=0 v(xpll.xfbdiv.xdiv2.s1)={vdd} v(xpll.xfbdiv.xdiv2.s2)={vdd}
.ic v(xpll.xfbdiv.xdiv8.x1.q)=0 v(xpll.xfbdiv.xdiv8.x1.s1)=0 v(xpll.xfbdiv.xdiv8.x1.s2)={vdd}
.ic v(xpll.xfbdiv.xdiv8.x2.q)=0 v(xpll.xfbdiv.xdiv8.x2.s1)=0 v(xpll.xfbdiv.xdiv8.x2.s2)={vdd}
.ic v(xpll.xfbdiv.xdiv8.x3.q)=0 v(xpll.xfbdiv.xdiv8.x3.s1)=0 v(xpll.xfbdiv.xdiv8.x3.s2)={vdd}
