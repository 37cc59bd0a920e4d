outbuf bench: swing, duty, input load and supply current at 8 GHz
.param fosc = 8e9 amp = 0.5
.csparam fosc = {fosc} amp = {amp}

* tank-like differential drive, common mode at vdd/2
vtankp tankp 0 sin({vdd/2} {amp} {fosc} 0 0 0)
vtankn tankn 0 sin({vdd/2} {amp} {fosc} 0 0 180)
vmeasp tankp srcp 0
rsrcp srcp inp 20
rsrcn tankn inn 20
cw_inp inp 0 5f $ wire
cw_inn inn 0 5f $ wire

* ib_buf from a resistor to vdd, about 50 uA
vdd vdd 0 {vdd}
rib vdd ib 12k
xdut inp inn outp outn ib vdd 0 outbuf

* load: 100 fF plus 20 fF of wire a side
cloadp outp 0 100f
cloadn outn 0 100f
cw_outp outp 0 20f $ wire
cw_outn outn 0 20f $ wire

.control
tran 0.5p 6n 1n
let vd = v(outp)-v(outn)
meas tran vd_peak max vd from=5n to=6n
meas tran vd_trough min vd from=5n to=6n
let vd_pp = vd_peak - vd_trough
meas tran outp_max max v(outp) from=5n to=6n
meas tran outp_min min v(outp) from=5n to=6n
let swing_single_pp = outp_max - outp_min

* duty from the zero crossings, two cycles eight apart
meas tran t_rise1 when vd=0 rise=30
meas tran t_fall1 when vd=0 fall=1 td=$&t_rise1
meas tran t_rise9 when vd=0 rise=38
meas tran t_fall9 when vd=0 fall=1 td=$&t_rise9
let period = (t_rise9 - t_rise1)/8
let duty = 100*((t_fall1 - t_rise1) + (t_fall9 - t_rise9))/(2*period)

* input capacitance and parallel resistance at the carrier, per side
let w = 2*pi*fosc
let iq = i(vmeasp)*cos(w*time)
let ii = i(vmeasp)*sin(w*time)
meas tran q_quad integ iq from=5n to=6n
meas tran q_phase integ ii from=5n to=6n
let c_in = 2*q_quad/1n/(w*amp)
let r_in = (1n*amp)/(2*q_phase)

meas tran i_avg avg i(vdd) from=5n to=6n
let i_supply = -i_avg
let power = i_supply*v(vdd)[0]
let freq = 1/period
print vd_pp swing_single_pp freq duty c_in r_in i_supply power
.endc
.end
