* Bench body: supplies, controls, the pll, its loads and the starting state

.include analog/vco.spice
.include analog/fbdiv.spice
.include analog/pll.spice

.param tref={1u/fref_mhz}
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)} bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)} bit4={floor(band/16) - 2*floor(band/32)}

vdd vdd 0 {vdd}

* Reference from a 50 ohm source with 50 ps edges. The phase step: a second source leads by
* ref_lead and takes over at ref_switch, while both are low (a pass never reaches it).
vref ref_lag 0 pulse(0 {vdd} {ref_delay} 50p 50p {tref/2-50p} {tref})
vref_lead ref_lead 0 pulse(0 {vdd} {ref_lead_delay} 50p 50p {tref/2-50p} {tref})
bref ref_src 0 v = time < ref_switch ? v(ref_lag) : v(ref_lead)
rref ref_src ref_in 50

* logic controls, held
vb0 band0 0 {vdd*bit0}
vb1 band1 0 {vdd*bit1}
vb2 band2 0 {vdd*bit2}
vb3 band3 0 {vdd*bit3}
vb4 band4 0 {vdd*bit4}
vhold vc_hold 0 0
vlo vc_lo 0 0
vhi vc_hi 0 0
* The pump stays off until the first compared pair has reset the detector, so the detector and
* the oscillator settle first.
vcpen cp_en 0 pwl(0 0 {pump_on} 0 {pump_on+50p} {vdd})
vbias bias_en 0 {vdd}
vrst fb4_rst_n 0 {vdd}
* window_clear is held low, so the flag runs free with no logic to clear it
vclear window_clear 0 0

xpll ref_in band0 band1 band2 band3 band4 vc_hold vc_lo vc_hi cp_en bias_en fb4_rst_n
+ window_clear pulse_long clk_out_p clk_out_n clk_logic fb4 vdd 0 pll

* output pads and logic inputs
cload_p clk_out_p 0 120f
cload_n clk_out_n 0 120f
cload_logic clk_logic 0 10f
cload_fb4 fb4 0 10f
cload_pulse_long pulse_long 0 10f

* starting state
* A 60 mV split across the coil starts it with about the inductor current of full swing. The
* tank starts at its oscillating common mode and the varactor gates at vctrl, their average
* while oscillating, so the coupling capacitors hold their settled charge from the start.
.ic v(xpll.vctrl)={vctrl0} v(xpll.xlpf.mid)={vctrl0}
.ic v(xpll.outp)={tank_cm+0.03} v(xpll.outn)={tank_cm-0.03}
.ic v(xpll.xvco.xvaractor.gate_p)={vctrl0} v(xpll.xvco.xvaractor.gate_n)={vctrl0}

.tran 2.5p {tstop} 0 2.5p
