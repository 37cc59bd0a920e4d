Tank frequency against code and vctrl, with the oscillator's loads and bias as in the top level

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
* the pump's mirror input stands in for the pump
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=5u l=2u

xvco outp outn vctrl band0 band1 band2 band3 band4 ib_vco vdd 0 vco
xoutbuf outp outn clk_p clk_n ib_buf vdd 0 outbuf
cpad_p clk_p 0 120f
cpad_n clk_n 0 120f
* The first divider and its converter load the tank as in fbdiv. The TSPC stages beyond the
* converter don't reach the tank (at tt code 0 and 0.35 V read the same to 0.01 MHz without
* them, in half the time), so a load like their clock input stands in for them.
xcml outp outn c2p c2n ib_cml vdd 0 cmldiv2
xconv c2p c2n c2 vdd 0 cml2cmos
cw_c2p c2p 0 4f $ wire
cw_c2n c2n 0 4f $ wire
cload_c2 c2 0 8f $ wire and tspc_div2's clock input

cw_ib_cml ib_cml 0 10f $ wire
cw_ib_buf ib_buf 0 10f $ wire
cw_ib_vco ib_vco 0 10f $ wire

* Gates at their oscillating average (vctrl) and the tank at its oscillating common mode, so
* the coupling capacitors start with their settled charge.
.ic v(xvco.xvaractor.gate_p)={vc} v(xvco.xvaractor.gate_n)={vc}
.ic v(outp)={tank_cm+0.03} v(outn)={tank_cm-0.03}

.options method=trap
