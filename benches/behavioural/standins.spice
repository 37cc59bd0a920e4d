* Behavioural stand-ins for closing the loop before the transistors are in

* Oscillator and feedback divider, linear tuning around (v0, f0)
.subckt bhv_vcodiv vctrl fb vdd vss f0=8e9 v0=0.6 kvco=250e6 ratio=32 phase0=0
* phase in oscillator cycles, as the charge on one farad
bphase vss phase i = {f0} + {kvco}*(v(vctrl)-{v0})
cphase phase vss 1 ic={phase0}
rphase phase vss 1e15
bfb fb vss v = v(vdd)/2*(1 + tanh(20*sin(2*pi*(v(phase)/{ratio} - 0.25))))
.ends

* Tri-state detector with a reset delay
.subckt bhv_pfd ref fb up upb dn dnb vdd vss treset=0.4n
aref [ref fb] [refd fbd] bhv_pfd_adc
aup high refd NULL rst_up up_d NULL bhv_pfd_ff
adn high fbd NULL rst_dn dn_d NULL bhv_pfd_ff
aboth [up_d dn_d] both bhv_pfd_and
adelay both rst_up bhv_pfd_delay
adelay2 both rst_dn bhv_pfd_delay
aout [up_d dn_d] [up dn] bhv_pfd_dac
aoutb [up_d dn_d] [upbi dnbi] bhv_pfd_dacb
rupb upbi upb 1
rdnb dnbi dnb 1
ahigh high bhv_pfd_one
.model bhv_pfd_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_pfd_ff d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=10e-12 fall_delay=10e-12)
.model bhv_pfd_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model bhv_pfd_delay d_buffer(rise_delay={treset} fall_delay=10e-12)
.model bhv_pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.model bhv_pfd_dacb dac_bridge(out_low=1.2 out_high=0 t_rise=20e-12 t_fall=20e-12)
.model bhv_pfd_one d_pullup
.ends

* Pump, equal up and down currents
.subckt bhv_cp up upb dn dnb vctrl vdd vss icp=330u
bpump vss vctrl i = {icp}*(0.5 + 0.5*tanh(20*(v(up)-0.6))) - {icp}*(0.5 + 0.5*tanh(20*(v(dn)-0.6)))
.ends
