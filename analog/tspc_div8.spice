* TSPC divide-by-8, three ripple stages and an output driver
.subckt tspc_div8 in out vdd vss
x1 in d2 vdd vss tspc_div2
x2 d2 d4 vdd vss tspc_div2
x3 d4 d8 vdd vss tspc_div2

xdrv d8 out vdd vss tspc_div8_driver

* wire
cw_d2 d2 vss 2f
cw_d4 d4 vss 2f
.ends tspc_div8

* driver for the PFD clock pin, div4 and the route between them
* A subcircuit of its own, so that the settling run's behavioural divider drives fb through it
* and gives the detector the product's fb edge.
.subckt tspc_div8_driver in out vdd vss
xb1n nb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xb1p nb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb2n out nb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xb2p out nb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
cw_nb nb vss 1f $ wire
.ends tspc_div8_driver
