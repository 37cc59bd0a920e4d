Feedback divider delay at 8 GHz and its range from one sweep of the input frequency

* The drive, chain, loads and start state are those of benches/fbdiv.sp. The input holds 8 GHz
* for 26 ns, where the delay is read as there, and then rises by 0.12 GHz a nanosecond to 14 GHz.
.param amp=0.4 vcm={0.6*vdd} f0=8g hold=26n rate=0.12e18

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en vdd ib_cml vdd vdd vdd 0 bias
cw_ib ib 0 10f $ wire

* tank-like drive, phase continuous through the start of the sweep
bip sp 0 v = {vcm} + {amp}*sin(2*pi*({f0}*time + (time > {hold} ? 0.5*{rate}*(time - {hold})*(time - {hold}) : 0)))
bin sn 0 v = {vcm} - {amp}*sin(2*pi*({f0}*time + (time > {hold} ? 0.5*{rate}*(time - {hold})*(time - {hold}) : 0)))
rsp sp inp 25
rsn sn inn 25

vib ib_cml ib 0
xcml inp inn c2p c2n ib vdd 0 cmldiv2
xconv c2p c2n c2 vdd 0 cml2cmos
xdiv2 c2 c4 vdd 0 tspc_div2
xdiv8 c4 fb vdd 0 tspc_div8
cw_c2p c2p 0 4f
cw_c2n c2n 0 4f
cw_c2 c2 0 3f
cw_c4 c4 0 4f

* fb load: PFD clock pin, div4 and route
xpfd pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xdiv4 fb fb4 vdd vdd 0 div4
cw_fb fb 0 12f

.ic v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(c2p)={vdd-0.4} v(c2n)={vdd}
.ic v(xconv.a0)={vdd/2+0.2} v(xconv.b0)={vdd/2-0.2}
.ic v(xdiv2.q)=0 v(xdiv2.s1)={vdd} v(xdiv2.s2)={vdd}
.ic v(xdiv8.x1.q)=0 v(xdiv8.x1.s1)=0 v(xdiv8.x1.s2)={vdd}
.ic v(xdiv8.x2.q)=0 v(xdiv8.x2.s1)=0 v(xdiv8.x2.s2)={vdd}
.ic v(xdiv8.x3.q)=0 v(xdiv8.x3.s1)=0 v(xdiv8.x3.s2)={vdd}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(sp) v(sn) v(inp) v(inn) v(fb) v(c2p) v(c2n)
tran 2.5p 76n 0 2.5p

* delay, as in benches/fbdiv.sp: fb rise 2 comes from the 32nd rising crossing of the CML
* output, made in the second half of an input cycle that starts at the tank's rising crossing
let tin = 1/8e9
let vh = v(vdd)[0]/2
let vd = v(inp) - v(inn)
let vc = v(c2p) - v(c2n)
meas tran fb_t2 when v(fb)=$&vh rise=2
meas tran t_in_rise when vd=0 rise=3
meas tran t_cml32 when vc=0 rise=32
let phase = t_in_rise - tin*floor(t_in_rise/tin)
let t_cause = phase + tin*floor((t_cml32 - phase)/tin)
let delay_ns = (fb_t2 - t_cause)*1e9
echo "delay_ns = $&delay_ns"

wrdata sweep.txt v(sp) v(sn) v(fb)
.endc
