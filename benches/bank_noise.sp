Bank noise: tank Q, swing and frequency at each bit's switch-in code and at code 31, with the tank's real loads

.include analog/vco.spice

vdd vdd 0 {vdd}
iib 0 ib dc 100u
vctrl vctrl 0 dc 0.35
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
vband3 band3 0 dc 0
vband4 band4 0 dc 0

xvco outp outn vctrl band0 band1 band2 band3 band4 ib vdd 0 vco

* the tank's real loads, as on the band bench
iib_buf 0 ib_buf dc 50u
iib_cml 0 ib_cml dc 50u
xoutbuf outp outn clk_p clk_n ib_buf vdd 0 outbuf
cpad_p clk_p 0 120f
cpad_n clk_n 0 120f
xcml outp outn div_p div_n ib_cml vdd 0 cmldiv2
xconv div_p div_n div_out vdd 0 cml2cmos
cconv div_out 0 5f

* AC probes on the tank, idle in the transient runs
iprobe_p 0 outp dc 0 ac 0.5
iprobe_n outn 0 dc 0 ac 0.5

* Core replica on its own supply, held at the tank's common mode. Its conductance is taken out
* of the oscillator's admittance, which leaves the tank with the core's capacitance in it.
vdd_replica vdd_replica 0 {vdd}
iib_replica 0 ib_replica dc 100u
vcm_replica cm_replica 0 dc 0.6
vdrive_p drive_p cm_replica dc 0 ac 0.5
vdrive_n cm_replica drive_n dc 0 ac 0.5
xreplica drive_p drive_n ib_replica vdd_replica 0 vco_core

* Bit replicas, with the MIM and switch sizes of the bank. Each on branch (MIM and switch to
* ground, gate at vdd) gives the bit's switch Q, and each off switch, its drain at the bank's
* off level (0.8 vdd), gives its off capacitance. The proportional switches are 8.88u x 2^k.
* The sizes are copied, so they must follow any change to the bank.
.subckt bit_on drive vdd mim=1u w=1u ng=1
xc drive sw cap_cmim w={mim} l={mim}
xn sw vdd 0 0 sg13_lv_nmos w={w} l=0.13u ng={ng}
xr sw 0 0 rhigh w=0.5u l=20u
.ends bit_on
vbit0 bit0 0 dc 0 ac 1
vbit1 bit1 0 dc 0 ac 1
vbit2 bit2 0 dc 0 ac 1
vbit3 bit3 0 dc 0 ac 1
vbit4 bit4 0 dc 0 ac 1
xbit0 bit0 vdd bit_on mim=3.33u w=8.88u ng=4
xbit1 bit1 vdd bit_on mim=4.68u w=17.76u ng=8
xbit2 bit2 vdd bit_on mim=6.42u w=26.64u ng=12
xbit3 bit3 vdd bit_on mim=8.91u w=42.12u ng=18
xbit4 bit4 vdd bit_on mim=12.48u w=71.04u ng=32

voff0 off0 0 dc {0.8*vdd} ac 1
voff1 off1 0 dc {0.8*vdd} ac 1
voff2 off2 0 dc {0.8*vdd} ac 1
voff3 off3 0 dc {0.8*vdd} ac 1
voff4 off4 0 dc {0.8*vdd} ac 1
xoff0 off0 0 0 0 sg13_lv_nmos w=8.88u l=0.13u ng=4
xoff1 off1 0 0 0 sg13_lv_nmos w=17.76u l=0.13u ng=8
xoff2 off2 0 0 0 sg13_lv_nmos w=26.64u l=0.13u ng=12
xoff3 off3 0 0 0 sg13_lv_nmos w=42.12u l=0.13u ng=18
xoff4 off4 0 0 0 sg13_lv_nmos w=71.04u l=0.13u ng=32

vprop0 prop0 0 dc {0.8*vdd} ac 1
vprop1 prop1 0 dc {0.8*vdd} ac 1
vprop2 prop2 0 dc {0.8*vdd} ac 1
vprop3 prop3 0 dc {0.8*vdd} ac 1
vprop4 prop4 0 dc {0.8*vdd} ac 1
xprop0 prop0 0 0 0 sg13_lv_nmos w=8.88u l=0.13u ng=4
xprop1 prop1 0 0 0 sg13_lv_nmos w=17.76u l=0.13u ng=8
xprop2 prop2 0 0 0 sg13_lv_nmos w=35.52u l=0.13u ng=16
xprop3 prop3 0 0 0 sg13_lv_nmos w=71.04u l=0.13u ng=32
xprop4 prop4 0 0 0 sg13_lv_nmos w=142.08u l=0.13u ng=64

* 60 mV start about the tank's common mode, read from the operating point
.param tank_cm=0.75
.ic v(outp)={tank_cm+0.03} v(outn)={tank_cm-0.03}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let supply = v(vdd)
let common = v(outp)
set vsup = "$&supply"
alterparam tank_cm = $&common
reset
setplot const
destroy all

* bit replicas, 5 to 12 GHz
ac lin 141 5g 12g
foreach k 0 1 2 3 4
  let z = 1/(-i(vbit$k))
  let bit{$k}_r = real(z)
  let bit{$k}_x = imag(z)
  let off{$k}_f = imag(-i(voff$k))/(2*pi*real(frequency))
  let prop{$k}_f = imag(-i(vprop$k))/(2*pi*real(frequency))
end
wrdata bits.txt bit0_r bit0_x bit1_r bit1_x bit2_r bit2_x bit3_r bit3_x bit4_r bit4_x off0_f off1_f off2_f off3_f off4_f prop0_f prop1_f prop2_f prop3_f prop4_f
setplot const
destroy all

let supply_level = $vsup
let rest = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0

* each bit's switch-in code at the top of the control range, and code 31 at both ends
let index = 0
foreach code 0 1 2 4 8 16 31 31
  set vtag = "035"
  let vc = 0.35
  if index eq 7
    set vtag = "085"
    let vc = 0.85
  end
  let rest = $code
  let level4 = floor(rest/16)
  let rest = rest - 16*level4
  let level3 = floor(rest/8)
  let rest = rest - 8*level3
  let level2 = floor(rest/4)
  let rest = rest - 4*level2
  let level1 = floor(rest/2)
  let level0 = (rest - 2*level1)*supply_level
  let level1 = level1*supply_level
  let level2 = level2*supply_level
  let level3 = level3*supply_level
  let level4 = level4*supply_level
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vband4 dc = $&level4
  alter vctrl dc = $&vc

  * tank admittance without the core's conductance
  op
  let tank_cm = v(outp)
  alter vcm_replica dc = $&tank_cm
  setplot const
  ac lin 701 5g 12g
  let y_total = 0.5/(v(outp) - v(outn))
  let y_core = -i(vdrive_p)
  let g = real(y_total) - real(y_core)
  let b = imag(y_total)
  wrdata tank_c{$code}_v{$vtag}.txt g b
  setplot const
  destroy all

  * The swing settles within about 1 ns of the 60 mV start and then drifts by about 0.1% a
  * ns (30 ns runs at slow), so 3 to 10 ns is kept and the post tool checks that it has settled.
  tran 2.2p 10n 3n 2.2p
  let vd = v(outp) - v(outn)
  wrdata swing_c{$code}_v{$vtag}.txt vd
  setplot const
  destroy all
  let index = index + 1
end
.endc
.end
