Loop on transistor bias, reference buffer, detector, pump and filter, with behavioural oscillator and divider
.include benches/behavioural/standins.spice

.param fref_mhz=250
.param kvco=250e6 lead=150p cycles=100
.param tref={1/(fref_mhz*1e6)} fvco={32*fref_mhz*1e6}

vdd vdd 0 {vdd}
* the stand-in divider's first fb edge comes after 8 oscillator cycles, and refbuf adds about 75 ps
vref ref_src 0 pulse(0 {vdd} {8/fvco - lead - 75p - 25p} 50p 50p {tref/2-50p} {tref})
rref ref_src ref_in 50
ven en 0 {vdd}

xbias en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xrefbuf ref_in ref vdd 0 refbuf
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en ib_cp vctrl vdd 0 cp
xlpf vctrl 0 lpf
xpreset 0 0 0 vctrl vdd 0 vpreset
xvco vctrl fb vdd 0 bhv_vcodiv f0={fvco} v0=0.6 kvco={kvco}

* the other bias outputs into diodes like their consumers'
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=0.5u
.ic v(vctrl)=0.6 v(xlpf.mid)=0.6 v(xvco.phase)=0

.tran 2p {cycles*tref} 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd) v(up) v(dn) v(xlpf.mid)
.endc
.end
