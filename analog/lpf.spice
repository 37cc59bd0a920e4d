* loop filter
.subckt lpf vctrl vss
* zero resistor, 3.5k
xr vctrl mid vss rppd w=1u l=13.55u

* C1 79p as eight plates
* The preset charges C1 through the zero resistor, so R times C1 stays near 280 ns to settle
* inside the logic's 2.1 us of bias settle at slow.
xc1a mid vss cap_cmim w=81u l=81u
xc1b mid vss cap_cmim w=81u l=81u
xc1c mid vss cap_cmim w=81u l=81u
xc1d mid vss cap_cmim w=81u l=81u
xc1e mid vss cap_cmim w=81u l=81u
xc1f mid vss cap_cmim w=81u l=81u
xc1g mid vss cap_cmim w=81u l=81u
xc1h mid vss cap_cmim w=81u l=81u

* C2 0.4p
* The pump's switched tail nodes share charge with vctrl on every switch edge, so the node needs
* real capacitance of its own. The pump's idle follower adds about 0.5 pF of input capacitance
* here, and the varactor gates sit behind their 8k feed. Each 0.1 pF more cost about half a
* degree of phase margin at slow (model runs on the earlier 4.25k and 65p filter).
xc2 vctrl vss cap_cmim w=16.3u l=16.3u
.ends lpf
