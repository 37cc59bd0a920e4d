* loop filter
.subckt lpf vctrl vss
* zero resistor, 11k
xr vctrl mid vss rppd w=1u l=42.6u
* C1 12.5p as two plates
xc1a mid vss cap_cmim w=64.5u l=64.5u
xc1b mid vss cap_cmim w=64.5u l=64.5u
* ripple pole, 1p
xc2 vctrl vss cap_cmim w=25.8u l=25.8u
.ends lpf
