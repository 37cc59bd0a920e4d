* pulse-width check on up and dn, flags a pulse over about 1.1 ns
.subckt lock_window up dn clear pulse_long vdd vss
* input gate, about 4 fF on each input
xany pulse_b up dn vdd vss sg13g2_nor2_1

* RC delay
* The node charges through the resistor only while a pulse lasts and is emptied by a bare
* NMOS as soon as it ends, so a train of reset pulses can't add up.
xcharge top pulse_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ about 1k on, small beside the resistor
xr top ramp vss rppd w=0.5u l=27u $ 14k
xc ramp vss cap_cmim w=7.2u l=7.2u $ 80 fF
xdischarge ramp pulse_b vss vss sg13_lv_nmos w=1u l=0.13u $ empties the node in tens of ps

* threshold and flag
xsense ramp_b ramp vdd vss sg13g2_inv_1
xclock clock ramp_b vdd vss sg13g2_inv_1
xclear clear_b clear vdd vss sg13g2_inv_1
xflag pulse_long pulse_long_b clock vdd clear_b vdd vss sg13g2_dfrbp_1

* wires
cw_pulse_b pulse_b vss 1f
cw_ramp ramp vss 1f
cw_clock clock vss 1f
.ends lock_window
