* a bank netlist whose second finger has a garbled width
.subckt bank sw g vss
X0 vss g sw vss sg13_lv_nmos ad=0.7548p pd=5.12u as=0.4218p ps=2.6u w=2.22u l=0.13u pre_layout=0
X1 sw g vss vss sg13_lv_nmos ad=0.4218p pd=2.6u as=0.4218p ps=2.6u w=2.22q l=0.13u pre_layout=0
.ends
