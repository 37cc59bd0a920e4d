Loop closed on behavioural oscillator, divider, detector and pump, with the kit filter
.include benches/behavioural/standins.spice

.param fref_mhz=250
.param kvco=250e6 icp=330u lead=150p cycles=120
.param tref={1/(fref_mhz*1e6)} fvco={32*fref_mhz*1e6}

vdd vdd 0 {vdd}
* first fb edge of the stand-in divider comes after 8 oscillator cycles
vref ref 0 pulse(0 {vdd} {8/fvco - lead - 25p} 50p 50p {tref/2-50p} {tref})
xvco vctrl fb vdd 0 bhv_vcodiv f0={fvco} v0=0.6 kvco={kvco}
xpfd ref fb up upb dn dnb vdd 0 bhv_pfd
xcp up upb dn dnb vctrl vdd 0 bhv_cp icp={icp}
xlpf vctrl 0 lpf
.ic v(vctrl)=0.6 v(xlpf.mid)=0.6 v(xvco.phase)=0

.tran 2p {cycles*tref} 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd)
.endc
.end
