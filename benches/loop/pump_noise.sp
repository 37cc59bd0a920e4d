Pump output current noise with both switches on, as in the detector's reset pulse, fed from the bias block

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vcpen cp_en 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vvc vctrl 0 {vc}

xbias bias_en ib_cp ib_cml ib_buf ib_vco vdd 0 bias
xcp up upb dn dnb cp_en ib_cp vctrl vdd 0 cp
cw_ib_cp ib_cp 0 10f $ wire

* mirror inputs of the other blocks on the bias outputs
xcml_diode ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_diode ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xvco_diode ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=0.5u

* current into vctrl at 1 V/A
hsense sense 0 vvc 1
vin noise_in 0 dc 0 ac 1
rin noise_in 0 1k noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
print i(vvc)
noise v(sense) vin dec 10 1e3 1e9
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
