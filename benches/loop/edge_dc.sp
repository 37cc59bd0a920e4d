Each edge stage of the reference buffer, detector and feedback chain held at its output's crossing, on its loads

* Every stage below a line "* stage NAME" is run alone with the lines above the first of them:
* an instance of its block with the stage's input held by its own source, so its output noise
* holds only its own devices and loads.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 {vdd}
vclear window_clear 0 0
vlow low 0 0
vconv_cm conv_cm 0 {0.8*vdd}
vvc vctrl 0 0.6

* .noise needs an input source, which nothing else sees
vin noise_in 0 dc 0 ac 1
rin noise_in 0 1k noisy=0

* stage refbuf_in: the reference buffer's first inverter
vrefbuf_in refbuf_in_x 0 {refbuf_in}
xrefbuf_in refbuf_in_x refbuf_in_ref vdd 0 refbuf
xrefbuf_in_ff q1 qn1 refbuf_in_ref qn1 vdd vdd 0 sg13g2_dfrbp_1
xrefbuf_in_div4 refbuf_in_ref refbuf_in_clk vdd vdd 0 div4
cw_refbuf_in refbuf_in_ref 0 12f $ wire

* stage refbuf_out: its output inverter, into a detector flop, div4 and the wire
vrefbuf_out xrefbuf_out.mid 0 {refbuf_out}
xrefbuf_out low refbuf_out_ref vdd 0 refbuf
xrefbuf_out_ff q2 qn2 refbuf_out_ref qn2 vdd vdd 0 sg13g2_dfrbp_1
xrefbuf_out_div4 refbuf_out_ref refbuf_out_clk vdd vdd 0 div4
cw_refbuf_out refbuf_out_ref 0 12f $ wire

* stage pfd_upb: the detector's driver of the up switch's gate (upb), clocks low, into a pump on its own bias block and the lock window
vpfd_upb xpfd_upb.level_up 0 {pfd_upb}
xpfd_upb low low pfd_upb_up pfd_upb_upb pfd_upb_dn pfd_upb_dnb vdd 0 pfd
xpfd_upb_bias en pfd_upb_ib pfd_upb_cml pfd_upb_buf pfd_upb_vco vdd 0 bias
xpfd_upb_cp pfd_upb_up pfd_upb_upb pfd_upb_dn pfd_upb_dnb cp_en pfd_upb_ib vctrl vdd 0 cp
xpfd_upb_window pfd_upb_up pfd_upb_dn window_clear pfd_upb_long vdd 0 lock_window
xpfd_upb_cml pfd_upb_cml pfd_upb_cml 0 0 sg13_lv_nmos w=4u l=0.5u
xpfd_upb_buf pfd_upb_buf pfd_upb_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xpfd_upb_vco pfd_upb_vco pfd_upb_vco 0 0 sg13_lv_nmos w=8u l=0.5u
cw_pfd_upb_ib pfd_upb_ib 0 10f $ wire
cw_pfd_upb pfd_upb_upb 0 4f $ wire

* stage pfd_dn: the detector's driver of the dn switch's gate, clocks low, into a pump on its own bias block and the lock window
vpfd_dn xpfd_dn.level_dnb 0 {pfd_dn}
xpfd_dn low low pfd_dn_up pfd_dn_upb pfd_dn_dn pfd_dn_dnb vdd 0 pfd
xpfd_dn_bias en pfd_dn_ib pfd_dn_cml pfd_dn_buf pfd_dn_vco vdd 0 bias
xpfd_dn_cp pfd_dn_up pfd_dn_upb pfd_dn_dn pfd_dn_dnb cp_en pfd_dn_ib vctrl vdd 0 cp
xpfd_dn_window pfd_dn_up pfd_dn_dn window_clear pfd_dn_long vdd 0 lock_window
xpfd_dn_cml pfd_dn_cml pfd_dn_cml 0 0 sg13_lv_nmos w=4u l=0.5u
xpfd_dn_buf pfd_dn_buf pfd_dn_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xpfd_dn_vco pfd_dn_vco pfd_dn_vco 0 0 sg13_lv_nmos w=8u l=0.5u
cw_pfd_dn_ib pfd_dn_ib 0 10f $ wire
cw_pfd_dn pfd_dn_dn 0 4f $ wire

* stage fbdiv_conv_a2: the converter's inverter after a1, into the first TSPC stage
vfbdiv_conv_a2 xfbdiv_conv_a2.a1 0 {fbdiv_conv_a2}
xfbdiv_conv_a2 conv_cm conv_cm fbdiv_conv_a2_c2 vdd 0 cml2cmos
xfbdiv_conv_a2_load fbdiv_conv_a2_c2 fbdiv_conv_a2_c4 vdd 0 tspc_div2
cw_conv_a2 fbdiv_conv_a2_c2 0 3f $ wire

* stage fbdiv_conv_a3: the converter's inverter after a2, into the first TSPC stage
vfbdiv_conv_a3 xfbdiv_conv_a3.a2 0 {fbdiv_conv_a3}
xfbdiv_conv_a3 conv_cm conv_cm fbdiv_conv_a3_c2 vdd 0 cml2cmos
xfbdiv_conv_a3_load fbdiv_conv_a3_c2 fbdiv_conv_a3_c4 vdd 0 tspc_div2
cw_conv_a3 fbdiv_conv_a3_c2 0 3f $ wire

* stage fbdiv_conv_a4: the converter's inverter after a3, into the first TSPC stage
vfbdiv_conv_a4 xfbdiv_conv_a4.a3 0 {fbdiv_conv_a4}
xfbdiv_conv_a4 conv_cm conv_cm fbdiv_conv_a4_c2 vdd 0 cml2cmos
xfbdiv_conv_a4_load fbdiv_conv_a4_c2 fbdiv_conv_a4_c4 vdd 0 tspc_div2
cw_conv_a4 fbdiv_conv_a4_c2 0 3f $ wire

* stage fbdiv_conv_out: the converter's inverter after a4, into the first TSPC stage
vfbdiv_conv_out xfbdiv_conv_out.a4 0 {fbdiv_conv_out}
xfbdiv_conv_out conv_cm conv_cm fbdiv_conv_out_c2 vdd 0 cml2cmos
xfbdiv_conv_out_load fbdiv_conv_out_c2 fbdiv_conv_out_c4 vdd 0 tspc_div2
cw_conv_out fbdiv_conv_out_c2 0 3f $ wire

* stage fbdiv_tspc1: output inverter of TSPC stage 1, clock held low, into the next stage's clock pin
vfbdiv_tspc1 xfbdiv_tspc1.q 0 {fbdiv_tspc1}
xfbdiv_tspc1 low fbdiv_tspc1_out vdd 0 tspc_div2
xfbdiv_tspc1_load fbdiv_tspc1_out fbdiv_tspc1_next vdd 0 tspc_div2
cw_tspc1 fbdiv_tspc1_out 0 4f $ wire

* stage fbdiv_tspc2: output inverter of TSPC stage 2, clock held low, into the next stage's clock pin
vfbdiv_tspc2 xfbdiv_tspc2.q 0 {fbdiv_tspc2}
xfbdiv_tspc2 low fbdiv_tspc2_out vdd 0 tspc_div2
xfbdiv_tspc2_load fbdiv_tspc2_out fbdiv_tspc2_next vdd 0 tspc_div2
cw_tspc2 fbdiv_tspc2_out 0 2f $ wire

* stage fbdiv_tspc3: output inverter of TSPC stage 3, clock held low, into the next stage's clock pin
vfbdiv_tspc3 xfbdiv_tspc3.q 0 {fbdiv_tspc3}
xfbdiv_tspc3 low fbdiv_tspc3_out vdd 0 tspc_div2
xfbdiv_tspc3_load fbdiv_tspc3_out fbdiv_tspc3_next vdd 0 tspc_div2
cw_tspc3 fbdiv_tspc3_out 0 2f $ wire

* stage fbdiv_tspc4: output inverter of TSPC stage 4, clock held low, into the fb driver
vfbdiv_tspc4 xfbdiv_tspc4.q 0 {fbdiv_tspc4}
xfbdiv_tspc4 low fbdiv_tspc4_out vdd 0 tspc_div2
xfbdiv_tspc4_load fbdiv_tspc4_out fbdiv_tspc4_fb vdd 0 tspc_div8_driver
ctspc4_fb fbdiv_tspc4_fb 0 20f

* stage fbdiv_driver_in: the fb driver's first inverter
vfbdiv_driver_in fbdiv_driver_in_x 0 {fbdiv_driver_in}
xfbdiv_driver_in fbdiv_driver_in_x fbdiv_driver_in_fb vdd 0 tspc_div8_driver
xfbdiv_driver_in_ff q3 qn3 fbdiv_driver_in_fb qn3 vdd vdd 0 sg13g2_dfrbp_1
xfbdiv_driver_in_div4 fbdiv_driver_in_fb fbdiv_driver_in_fb4 vdd vdd 0 div4
cw_driver_in fbdiv_driver_in_fb 0 12f $ wire

* stage fbdiv_driver_out: its output inverter, into a detector flop, div4 and the wire
vfbdiv_driver_out xfbdiv_driver_out.nb 0 {fbdiv_driver_out}
xfbdiv_driver_out low fbdiv_driver_out_fb vdd 0 tspc_div8_driver
xfbdiv_driver_out_ff q4 qn4 fbdiv_driver_out_fb qn4 vdd vdd 0 sg13g2_dfrbp_1
xfbdiv_driver_out_div4 fbdiv_driver_out_fb fbdiv_driver_out_fb4 vdd vdd 0 div4
cw_driver_out fbdiv_driver_out_fb 0 12f $ wire
