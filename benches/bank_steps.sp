Bank steps: differential capacitance of every code, driven at 8 GHz with the oscillator's swing

* Drive per corner, the oscillator's own at the lock code (bench outbuf, schematic, half its
* tank_peak_lock_v and its tank_cm_lock_v): a side swings 0.42 V about 0.75 V at tt (code 14),
* 0.29 V about 0.69 V at slow (code 16) and 0.46 V about 0.81 V at fast (code 12). The deck
* tells the corner by its supply.
.param fdrive=8g
.param swing={vdd < 1.17 ? 0.29 : vdd > 1.23 ? 0.46 : 0.42}
.param common={vdd < 1.17 ? 0.69 : vdd > 1.23 ? 0.81 : 0.75}

.param code=0
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)} bit4={floor(code/16) - 2*floor(code/32)}

vdd vdd 0 {vdd}
vband0 band0 0 {vdd*bit0}
vband1 band1 0 {vdd*bit1}
vband2 band2 0 {vdd*bit2}
vband3 band3 0 {vdd*bit3}
vband4 band4 0 {vdd*bit4}

xbank outp outn band0 band1 band2 band3 band4 vdd 0 bank

* 10 ohm a side, small against the bank's 45 ohm a side at code 31. The terminals then swing
* within 5% of the source at every code. At tt a swing of 0.30 or 0.50 V in place of 0.42 V
* moves the carry error by under 0.002 LSB.
vsrc_p src_p 0 sin({common} {swing} {fdrive} 0 0 0)
vsrc_n src_n 0 sin({common} {swing} {fdrive} 0 0 180)
rsrc_p src_p outp 10
rsrc_n src_n outn 10

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* four periods to settle, then eight whole periods at 100 points a period
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 1.25p 1.5n 0.5n 1.25p
  linearize v(outp) v(outn) i(vsrc_p) i(vsrc_n)
  let v_outp = v(outp)
  let v_outn = v(outn)
  let i_outp = -i(vsrc_p)
  let i_outn = -i(vsrc_n)
  wrdata bank_c{$code}.txt v_outp v_outn i_outp i_outn
  setplot const
  destroy all
end
.endc
.end
