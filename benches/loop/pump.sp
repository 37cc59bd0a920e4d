Pump source and sink current against vctrl, fed from the bias block

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vcpen cp_en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vvc vctrl 0 0.6

xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xcp up upb dn dnb cp_en ib_cp vctrl vdd 0 cp
cw_ib_cp ib_cp 0 10f $ wire
* test current into the bias node, swept only in the last run
iprobe 0 ib_cp dc 0

* mirror inputs of the other blocks on the bias outputs
xcml_diode ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_diode ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xvco_diode ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=0.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let level = v(vdd)
set level = "$&level"

* the pump's up switch sources current into vctrl, its dn switch sinks it
alter vup dc = $level
alter vupb dc = 0
dc vvc 0.35 0.85 0.05
let iout = i(vvc)
wrdata pump_source.txt v(vctrl) iout

alter vup dc = 0
alter vupb dc = $level
alter vdn dc = $level
alter vdnb dc = 0
dc vvc 0.35 0.85 0.05
let iout = i(vvc)
wrdata pump_sink.txt v(vctrl) iout

* the sink's current at 0.6 V against its bias node, which turns a sagging bias into a share
* of the current
dc iprobe -15u 10u 0.25u
let iout = i(vvc)
wrdata pump_bias.txt v(ib_cp) iout
.endc
