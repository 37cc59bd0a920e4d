* loop filter
.subckt lpf vctrl vss
* zero resistor, 8.5k
xr vctrl mid vss rppd w=1u l=32.9u

* C1 22p as four plates
* At 26p the margin was 1 deg better, but the tail after a phase step was slower, and so was
* the preset, which charges C1 through the zero resistor.
xc1a mid vss cap_cmim w=60.5u l=60.5u
xc1b mid vss cap_cmim w=60.5u l=60.5u
xc1c mid vss cap_cmim w=60.5u l=60.5u
xc1d mid vss cap_cmim w=60.5u l=60.5u

* The varactor gates, about 1 pF behind their 8k feed, already act as the ripple capacitor, so
* the drawn one is only 0.2p, which softens the pump's switching steps. Every 0.1 pF more costs
* about 1.5 deg of phase margin at slow.
xc2 vctrl vss cap_cmim w=11.5u l=11.5u
.ends lpf
