Oscillator held at its bias points over the cycle, for .noise of the currents into the tank's nodes

.include analog/vco.spice

.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)} bit4={floor(code/16) - 2*floor(code/32)}

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vvc vctrl 0 {vc}
vb0 band0 0 {vdd*bit0}
vb1 band1 0 {vdd*bit1}
vb2 band2 0 {vdd*bit2}
vb3 band3 0 {vdd*bit3}
vb4 band4 0 {vdd*bit4}

xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=5u l=2u

xvco outp outn vctrl band0 band1 band2 band3 band4 ib_vco vdd 0 vco
xoutbuf outp outn clk_p clk_n ib_buf vdd 0 outbuf
cpad_p clk_p 0 120f
cpad_n clk_n 0 120f

* The first divider is left out: with the tank's nodes held its latches have no operating
* point. Its input is two 63 fF couplings to a decoupled bias, whose noise into the tank is
* small against the coil's and the core's.
cw_ib_cml ib_cml 0 10f $ wire
cw_ib_buf ib_buf 0 10f $ wire
cw_ib_vco ib_vco 0 10f $ wire

* tank nodes held at a bias point, and the currents into them sensed at 1 V/A
vfp outp 0 {tank_cm}
vfn outn 0 {tank_cm}
hp sense_p 0 vfp 1
hn sense_n 0 vfn 1
hd sense_d 0 poly(2) vfp vfn 0 0.5 -0.5

* the varactors see their gates against their shared channel
egates gate_mean 0 vol='(v(xvco.xvaractor.gate_p)+v(xvco.xvaractor.gate_n))/2-v(xvco.xvaractor.channel)'

* .noise needs an input source, which nothing else sees
vin noise_in 0 dc 0 ac 1
rin noise_in 0 1k noisy=0
