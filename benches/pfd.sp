pfd: reset pulse, up and dn widths and complement skew at 250 MHz, fb lagging and leading by 100 ps

vdd vdd 0 {vdd}
vss vss 0 0

* clocks through 50 ohm with 50 ps edges
vref_lag ref_lag_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vfb_lag fb_lag_src 0 pulse(0 {vdd} 1.1n 50p 50p 1.95n 4n)
vref_lead ref_lead_src 0 pulse(0 {vdd} 1.1n 50p 50p 1.95n 4n)
vfb_lead fb_lead_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rref_lag ref_lag_src ref_lag 50
rfb_lag fb_lag_src fb_lag 50
rref_lead ref_lead_src ref_lead 50
rfb_lead fb_lead_src fb_lead 50

* fb lagging, with its own supply sense
vsense vdd vdd_lag 0
xlag fb_lag ref_lag up_lag upb_lag dn_lag dnb_lag vdd_lag vss pfd
* fb leading
xlead fb_lead ref_lead up_lead upb_lead dn_lead dnb_lead vdd vss pfd

* each detector drives a pump on its own bias block, vctrl held at mid range
xbias_lag vdd ib_lag ib_cml_lag ib_buf_lag ib_vco_lag vdd vss bias
vvc_lag vctrl_lag 0 0.6
xcp_lag up_lag upb_lag dn_lag dnb_lag vdd ib_lag vctrl_lag vdd vss cp
cw_ib_lag ib_lag vss 10f $ wire
xbias_lead vdd ib_lead ib_cml_lead ib_buf_lead ib_vco_lead vdd vss bias
vvc_lead vctrl_lead 0 0.6
xcp_lead up_lead upb_lead dn_lead dnb_lead vdd ib_lead vctrl_lead vdd vss cp
cw_ib_lead ib_lead vss 10f $ wire

* stand-ins for the mirror inputs of the other bias outputs
xdcml_lag ib_cml_lag ib_cml_lag vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_lag ib_buf_lag ib_buf_lag vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_lag ib_vco_lag ib_vco_lag vss vss sg13_lv_nmos w=8u l=0.5u
xdcml_lead ib_cml_lead ib_cml_lead vss vss sg13_lv_nmos w=4u l=0.5u
xdbuf_lead ib_buf_lead ib_buf_lead vss vss sg13_lv_nmos w=4u l=0.5u
xdvco_lead ib_vco_lead ib_vco_lead vss vss sg13_lv_nmos w=8u l=0.5u
cw_up_lag up_lag vss 4f $ wire
cw_upb_lag upb_lag vss 4f $ wire
cw_dn_lag dn_lag vss 4f $ wire
cw_dnb_lag dnb_lag vss 4f $ wire
cw_up_lead up_lead vss 4f $ wire
cw_upb_lead upb_lead vss 4f $ wire
cw_dn_lead dn_lead vss 4f $ wire
cw_dnb_lead dnb_lead vss 4f $ wire

.control
tran 2p 11n
let half = v(vdd)[0] / 2
set half = "$&half"

* Third cycle, from 9 ns. From the second cycle on each figure repeats within 0.15 ps at
* every corner, so the run stops after it.
foreach case lag lead
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let upb_fall = -1
  let upb_rise = -1
  let dnb_fall = -1
  let dnb_rise = -1
  meas tran up_rise when v(up_$case)=$half rise=1 td=8.5n
  meas tran up_fall when v(up_$case)=$half fall=1 td=8.5n
  meas tran dn_rise when v(dn_$case)=$half rise=1 td=8.5n
  meas tran dn_fall when v(dn_$case)=$half fall=1 td=8.5n
  meas tran upb_fall when v(upb_$case)=$half fall=1 td=8.5n
  meas tran upb_rise when v(upb_$case)=$half rise=1 td=8.5n
  meas tran dnb_fall when v(dnb_$case)=$half fall=1 td=8.5n
  meas tran dnb_rise when v(dnb_$case)=$half rise=1 td=8.5n

  * crossing times for the post tool, which forms the reset pulse, widths and skews
  foreach edge up_rise up_fall dn_rise dn_fall upb_fall upb_rise dnb_fall dnb_rise
    let time_now = $edge
    echo "{$edge}_s_$case = $&time_now"
  end

  * level where each complementary pair crosses, low for up and high for dn by design
  let cross_up_on = -1
  let cross_up_off = -1
  let cross_dn_on = -1
  let cross_dn_off = -1
  meas tran cross_up_on find v(up_$case) when v(up_$case)=v(upb_$case) cross=1 td=8.5n
  meas tran cross_up_off find v(up_$case) when v(up_$case)=v(upb_$case) cross=2 td=8.5n
  meas tran cross_dn_on find v(dn_$case) when v(dn_$case)=v(dnb_$case) cross=1 td=8.5n
  meas tran cross_dn_off find v(dn_$case) when v(dn_$case)=v(dnb_$case) cross=2 td=8.5n
  echo "cross_up_on_v_$case = $&cross_up_on"
  echo "cross_up_off_v_$case = $&cross_up_off"
  echo "cross_dn_on_v_$case = $&cross_dn_on"
  echo "cross_dn_off_v_$case = $&cross_dn_off"
end

meas tran i_pfd avg i(vsense) from=3n to=11n
let supply = i_pfd * 1e6
echo "supply_ua = $&supply"
.endc
.end
