startup: the oscillator from a 1 mV split at code 31 and vctrl 0.85 V, on the bias block with its real loads

.include analog/vco.spice

.param vc=0.85 tank_cm=0.75 divider_cm=0.85

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vvc vctrl 0 {vc}
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 {vdd}
vb3 band3 0 {vdd}
vb4 band4 0 {vdd}

* bias, with a stand-in for the pump's mirror input
xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=5u l=2u

xvco outp outn vctrl band0 band1 band2 band3 band4 ib_vco vdd 0 vco

* the tank's real loads: output buffer into 100 fF plus 20 fF of wire a side, and the first
* divider into its converter
xoutbuf outp outn clk_p clk_n ib_buf vdd 0 outbuf
cload_p clk_p 0 100f
cload_n clk_n 0 100f
cw_clk_p clk_p 0 20f $ wire
cw_clk_n clk_n 0 20f $ wire
xcml outp outn div_p div_n ib_cml vdd 0 cmldiv2
xconv div_p div_n div_out vdd 0 cml2cmos
cconv div_out 0 5f

cw_ib_cml ib_cml 0 10f $ wire
cw_ib_buf ib_buf 0 10f $ wire
cw_ib_vco ib_vco 0 10f $ wire

* The tank must start about 1 mV from rest. A split held through the operating point also
* drives split/R through the coil's 4 ohm winding, and at the release that current rings the
* tank to about ten times the split, so we hold 0.1 mV (startmeas prints the first half cycle).
.ic v(outp)={tank_cm+0.05m} v(outn)={tank_cm-0.05m}
.ic v(xvco.xvaractor.gate_p)={vc} v(xvco.xvaractor.gate_n)={vc}

* The operating point leaves the divider balanced, and a symmetric run keeps it there, so its
* output is split by 5 mV. The loop bench's full latch state would add about 0.3 mV to the start.
.ic v(div_p)={divider_cm+2.5m} v(div_n)={divider_cm-2.5m}

.options method=trap

.control
set num_threads=1
op
let common = v(outp)
echo "tank_cm_v = $&common"
alterparam tank_cm = $&common
let common = v(div_p)
alterparam divider_cm = $&common
reset

save v(outp) v(outn) v(div_out)
tran 2.5p 100n 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn) v(div_out)
.endc
.end
