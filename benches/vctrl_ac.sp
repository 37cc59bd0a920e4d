vctrl_ac: admittance of the whole vctrl node in the assembled PLL, pump and preset off

.include analog/vco.spice
.include analog/fbdiv.spice
.include analog/pll.spice

.param band=16
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)} bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)} bit4={floor(band/16) - 2*floor(band/32)}

vdd vdd 0 {vdd}

* reference parked low, through its 50 ohm source
vref ref_src 0 0
rref ref_src ref_in 50

* logic controls: pump off, every preset tap open, bias on, lock window held clear
vb0 band0 0 {vdd*bit0}
vb1 band1 0 {vdd*bit1}
vb2 band2 0 {vdd*bit2}
vb3 band3 0 {vdd*bit3}
vb4 band4 0 {vdd*bit4}
vhold vc_hold 0 0
vlo vc_lo 0 0
vhi vc_hi 0 0
vcpen cp_en 0 0
vbias bias_en 0 {vdd}
vrst fb4_rst_n 0 {vdd}
vclear window_clear 0 {vdd}

xpll ref_in band0 band1 band2 band3 band4 vc_hold vc_lo vc_hi cp_en bias_en fb4_rst_n
+ window_clear pulse_long clk_out_p clk_out_n clk_logic fb4 vdd 0 pll

* output pads and logic inputs
cload_p clk_out_p 0 120f
cload_n clk_out_n 0 120f
cload_logic clk_logic 0 10f
cload_fb4 fb4 0 10f
cload_long pulse_long 0 10f

* A source on vctrl sets the operating point at exactly 0.6 V and carries the test signal, and
* Y is the current it drives, so no hold element is left in the table.
vset xpll.vctrl 0 dc 0.6 ac 1

* The bias block has a state with no current, so its nodes start from their running values at
* tt. Without that hint the operating point falls back on a transient run, which fails. The
* 100 Mohm from every node is needed as well (at 1 Gohm the operating point failed at ff, 125 C
* and either supply, at 1 Tohm now and then at the product's corners). Its 10 nS on vctrl is
* taken out of G in the table, and elsewhere it is nothing against
* the uS of vctrl.
.nodeset v(xpll.xbias.pg)=0.822 v(xpll.xbias.ng)=0.384 v(xpll.xbias.ps2)=1.116
.nodeset v(xpll.xbias.ca)=0.313 v(xpll.xbias.cc)=0.730 v(xpll.xbias.cd)=0.651
.nodeset v(xpll.xbias.sn)=0.329 v(xpll.xbias.ps)=0.575 v(xpll.xbias.cp_diode)=0.627
.option rshunt=1e8

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* table, 20 points a decade
ac dec 20 10k 1g
let admittance = -i(vset)
let hz = real(frequency)
let g = real(admittance) - 1e-8
let b = imag(admittance)
wrdata vctrl_ac.txt g b

* The oscillator sees vctrl through the varactor's gate feed. With 1 V AC on vctrl the mean
* of the two gates is the feed's transfer.
let gate = (v(xpll.xvco.xvaractor.gate_p) + v(xpll.xvco.xvaractor.gate_n)) / 2
let feed_re = real(gate)
let feed_im = imag(gate)
wrdata vctrl_feed.txt feed_re feed_im

* spot figures
let omega = 2 * pi * hz
let c_pf = b / omega * 1e12
let c_10khz = c_pf[0]
let c_1mhz = c_pf[40]
echo "c_10khz_pf = $&c_10khz"
echo "c_total_pf = $&c_1mhz"
ac lin 1 4meg 4meg
let impedance = -1 / i(vset)
let c_4mhz = imag(1 / impedance) / (2 * pi * 4e6) * 1e12
let z_mag = abs(impedance) / 1e3
let z_deg = cph(impedance) * 180 / pi
let z_real = real(impedance) / 1e3
echo "c_4mhz_pf = $&c_4mhz"
echo "z_4mhz_kohm = $&z_mag"
echo "z_4mhz_deg = $&z_deg"
echo "r_4mhz_kohm = $&z_real"
.endc
.end
