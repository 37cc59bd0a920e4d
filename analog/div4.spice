* Ripple divide-by-4 of kit flip-flops, active-low reset
.subckt div4 in out rst_n vdd vss
* Each flop feeds its own Q_N back to D, so every state counts and the divider
* runs from power-up with rst_n tied high.
xff1 q1 q1_n in q1_n rst_n vdd vss sg13g2_dfrbp_1
xff2 q2 q2_n q1_n q2_n rst_n vdd vss sg13g2_dfrbp_1
xbuf out q2 vdd vss sg13g2_buf_1

* wire
cw_q1_n q1_n vss 1f
.ends div4
