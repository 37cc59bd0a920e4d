bias bench: output currents, Icp x R over corners, start-up and disable
* enabled, each output into a diode of its consumer
vdd vdd 0 {vdd}
xon vdd cp cml buf vco vdd 0 bias
vmcp cp cpd 0
vmcml cml cmld 0
vmbuf buf bufd 0
vmvco vco vcod 0
xdcp cpd cpd 0 0 sg13_lv_nmos w=2u l=0.5u
xdcml cmld cmld 0 0 sg13_lv_nmos w=4u l=0.5u
xdbuf bufd bufd 0 0 sg13_lv_nmos w=4u l=0.5u
xdvco vcod vcod 0 0 sg13_lv_nmos w=8u l=0.5u

* disabled
vddoff vddoff 0 {vdd}
xoff 0 offcp offcml offbuf offvco vddoff 0 bias
vmoffcp offcp offcpd 0
vmoffcml offcml offcmld 0
vmoffbuf offbuf offbufd 0
vmoffvco offvco offvcod 0
xdoffcp offcpd offcpd 0 0 sg13_lv_nmos w=2u l=0.5u
xdoffcml offcmld offcmld 0 0 sg13_lv_nmos w=4u l=0.5u
xdoffbuf offbufd offbufd 0 0 sg13_lv_nmos w=4u l=0.5u
xdoffvco offvcod offvcod 0 0 sg13_lv_nmos w=8u l=0.5u

* start-up from a supply ramped from 0, en tied to it
vddramp vddramp 0 pwl(0 0 2u {vdd})
xramp vddramp rcp rcml rbuf rvco vddramp 0 bias
vmrcp rcp rcpd 0
xdrcp rcpd rcpd 0 0 sg13_lv_nmos w=2u l=0.5u
xdrcml rcml rcml 0 0 sg13_lv_nmos w=4u l=0.5u
xdrbuf rbuf rbuf 0 0 sg13_lv_nmos w=4u l=0.5u
xdrvco rvco rvco 0 0 sg13_lv_nmos w=8u l=0.5u

* rppd of the loop filter's zero resistor, read with 10 uA
xrf rf 0 0 rppd w=1u l=32.9u
irf 0 rf 10u

.control
op
let ib_cp = i(vmcp)
let ib_cml = i(vmcml)
let ib_buf = i(vmbuf)
let ib_vco = i(vmvco)
let r_filter = v(rf)/10u
let icp_r = 13.2*ib_cp*r_filter
* normalised to the design value, 13.2 x 25 uA x 8.5 kohm
let icp_r_norm = icp_r/2.805
let ib_cp_ratio = ib_cp/25u
let ib_cml_ratio = ib_cml/50u
let ib_buf_ratio = ib_buf/50u
let ib_vco_ratio = ib_vco/100u
let i_supply = -i(vdd)
let i_core = i_supply - ib_cp - ib_cml - ib_buf - ib_vco
let i_off_supply = -i(vddoff)
print ib_cp ib_cml ib_buf ib_vco ib_cp_ratio ib_cml_ratio ib_buf_ratio ib_vco_ratio
print r_filter icp_r icp_r_norm i_supply i_core i_off_supply
let i_off_max = max(max(abs(i(vmoffcp)), abs(i(vmoffcml))), max(abs(i(vmoffbuf)), abs(i(vmoffvco))))
print i_off_max
tran 10n 20u
meas tran ib_cp_ramp_end find i(vmrcp) at=19.9u
let start_level = 0.9*op1.ib_cp
meas tran t_start when i(vmrcp)=$&start_level cross=1
let start_ratio = ib_cp_ramp_end/op1.ib_cp
print start_ratio
.endc
.end
