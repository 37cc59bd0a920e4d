* phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss
xff_up q_up qn_up ref vdd reset_b vdd vss sg13g2_dfrbp_1
xff_dn q_dn qn_dn fb vdd reset_b vdd vss sg13g2_dfrbp_1

* reset delay
* The reset pulse is set by an RC on each Q rather than by gates, because gate delay alone
* doubles from fast to slow and the pulse must stay within 0.25 to 0.5 ns. The PMOS gate caps
* stay in inversion over the rising edge that matters.
xr_up q_up late_up vss rppd w=0.5u l=25u $ 13k
xc_up vdd late_up vdd vdd sg13_lv_pmos w=1.6u l=0.5u
xr_dn q_dn late_dn vss rppd w=0.5u l=25u
xc_dn vdd late_dn vdd vdd sg13_lv_pmos w=1.6u l=0.5u
xand reset_b late_up late_dn vdd vss sg13g2_nand2_2

* up splitter
* Both outputs are gated by reset_b, so the pulse ends one gate after the reset is asserted,
* not after the flip-flop's slower reset to Q.
xup_gate pre_up q_up reset_b vdd vss sg13g2_nand2_2
xup_invn level_up pre_up vss vss sg13_lv_nmos w=1u l=0.13u
xup_invp level_up pre_up vdd vdd sg13_lv_pmos w=2u l=0.13u $ pull-up sized so level_up rises with the pass gate
xup_tn pre_up vdd level_upb vss sg13_lv_nmos w=1u l=0.13u $ pass gate stands in for the inverter delay
xup_tp pre_up vss level_upb vdd sg13_lv_pmos w=1.5u l=0.13u
xup_k1n level_upb level_up vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak cross-coupled pair aligns the crossings without slowing them
xup_k1p level_upb level_up vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xup_k2n level_up level_upb vss vss sg13_lv_nmos w=0.3u l=0.13u
xup_k2p level_up level_upb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
* Output drivers are skewed so that the PMOS pair in the pump crosses over low and the NMOS
* pair high. Both switches of a pair are then on through the edge, and the pump's current
* source keeps its headroom at either end of the vctrl range.
xup_outn up level_upb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ fast fall, slow rise
xup_outp up level_upb vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2
xup_outbn upb level_up vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xup_outbp upb level_up vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2

* dn splitter
xdn_gate pre_dn q_dn reset_b vdd vss sg13g2_nand2_2
xdn_invn level_dn pre_dn vss vss sg13_lv_nmos w=1u l=0.13u
xdn_invp level_dn pre_dn vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn_tn pre_dn vdd level_dnb vss sg13_lv_nmos w=1u l=0.13u
xdn_tp pre_dn vss level_dnb vdd sg13_lv_pmos w=1.5u l=0.13u
xdn_k1n level_dnb level_dn vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn_k1p level_dnb level_dn vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xdn_k2n level_dn level_dnb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn_k2p level_dn level_dnb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xdn_outn dn level_dnb vss vss sg13_lv_nmos w=1.5u l=0.13u $ fast rise, slow fall
xdn_outp dn level_dnb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xdn_outbn dnb level_dn vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn_outbp dnb level_dn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
.ends pfd
