* div4 bench: 250 MHz in, start from a supply ramp with rst_n high, and a reset pulse

.param fclk=250meg

vdd vdd 0 {vdd}

* clock with 50 ps edges, buffered by a kit inverter
vclk clk 0 pulse(0 {vdd} 1n 50p 50p {0.5/fclk-50p} {1/fclk})

* a: supply ramps up in 5 ns with rst_n tied to it
vdd_a vdd_a 0 pwl(0 0 5n {vdd})
xdrv_a in_a clk vdd_a 0 sg13g2_inv_1
xdiv_a in_a out_a vdd_a vdd_a 0 div4
xload_a out_a_n out_a vdd_a 0 sg13g2_inv_1
cw_a out_a 0 5f

* b: steady supply, reset low from 60 ns to 80 ns
vdd_b vdd_b 0 {vdd}
vrst rst_n 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd})
xdrv_b in_b clk vdd 0 sg13g2_inv_1
xdiv_b in_b out_b rst_n vdd_b 0 div4
xload_b out_b_n out_b vdd 0 sg13g2_inv_1
cw_b out_b 0 5f

.control
save v(vdd) v(out_a) v(out_b) v(in_b) v(rst_n) i(vdd_b)
tran 10p 140n
let vh = v(vdd)[0]/2

* self-start
meas tran ta1 when v(out_a)=$&vh rise=2
meas tran ta2 when v(out_a)=$&vh rise=5
let self_start_freq_mhz = 3/(ta2 - ta1)/1e6

* reset
meas tran tb1 when v(out_b)=$&vh rise=1
meas tran tb2 when v(out_b)=$&vh rise=3
let run_freq_mhz = 2/(tb2 - tb1)/1e6
meas tran reset_out_max_v max v(out_b) from=65n to=80n
meas tran t_release when v(out_b)=$&vh rise=1 td=80n
let release_to_out_ns = (t_release - 80.1e-9)*1e9
meas tran tb3 when v(out_b)=$&vh rise=2 td=80n
meas tran tb5 when v(out_b)=$&vh rise=4 td=80n
let after_reset_freq_mhz = 2/(tb5 - tb3)/1e6
meas tran ib avg i(vdd_b) from=$&tb1 to=$&tb2
let div4_idd_ua = -ib*1e6

echo "self_start_freq_mhz = $&self_start_freq_mhz"
echo "run_freq_mhz = $&run_freq_mhz"
echo "reset_out_max_v = $&reset_out_max_v"
echo "release_to_out_ns = $&release_to_out_ns"
echo "after_reset_freq_mhz = $&after_reset_freq_mhz"
echo "div4_idd_ua = $&div4_idd_ua"
.endc
.end
