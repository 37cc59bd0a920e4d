refbuf bench: delay, edges, duty and supply sensitivity at 250 MHz
.param period = 4n

* 50 ohm source, 0 to vdd, 50 ps edges
vsrc src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rsrc src ref_in 50

* buffer under test and one on a 50 mV higher supply
vdd vdd 0 {vdd}
vddhi vddhi 0 {vdd+0.05}
xdut ref_in ref vdd 0 refbuf
xhi ref_in refhi vddhi 0 refbuf

* load: pfd flip-flop and div4 flip-flop clock pins plus wire
xffa qa qna ref qna vdd vdd 0 sg13g2_dfrbp_1
xffb qb qnb ref qnb vdd vdd 0 sg13g2_dfrbp_1
cw_ref ref 0 10f $ wire
xhffa hqa hqna refhi hqna vddhi vddhi 0 sg13g2_dfrbp_1
xhffb hqb hqnb refhi hqnb vddhi vddhi 0 sg13g2_dfrbp_1
cw_refhi refhi 0 10f $ wire

.tran 1p 13n
.meas tran t_rise_delay trig v(ref_in) val={vdd/2} rise=2 targ v(ref) val={vdd/2} rise=2
.meas tran t_fall_delay trig v(ref_in) val={vdd/2} fall=2 targ v(ref) val={vdd/2} fall=2
.meas tran t_rise trig v(ref) val={0.2*vdd} rise=2 targ v(ref) val={0.8*vdd} rise=2
.meas tran t_fall trig v(ref) val={0.8*vdd} fall=2 targ v(ref) val={0.2*vdd} fall=2
.meas tran t_high trig v(ref) val={vdd/2} rise=2 targ v(ref) val={vdd/2} fall=2
.meas tran t_cycle trig v(ref) val={vdd/2} rise=2 targ v(ref) val={vdd/2} rise=3
.meas tran duty param='100*t_high/t_cycle'
.meas tran delay param='(t_rise_delay+t_fall_delay)/2'
.meas tran t_rise_delay_hi trig v(ref_in) val={vdd/2} rise=2 targ v(refhi) val={vdd/2+0.025} rise=2
.meas tran t_fall_delay_hi trig v(ref_in) val={vdd/2} fall=2 targ v(refhi) val={vdd/2+0.025} fall=2
.meas tran delay_supply_sens param='((t_rise_delay_hi+t_fall_delay_hi)/2-delay)/0.05'
.meas tran i_avg avg i(vdd) from=5n to=13n
.meas tran i_supply param='-i_avg'
.end
