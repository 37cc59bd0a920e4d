vpreset: ladder taps and settling of the loop filter from 0 V

vdd vdd 0 {vdd}
vss vss 0 0
vsel sel 0 pwl(0 0 10n 0 10.05n {vdd})

* one preset and filter for each tap
xlo vss sel vss vctrl_lo vdd vss vpreset
xlpf_lo vctrl_lo vss lpf
xmid sel vss vss vctrl_mid vdd vss vpreset
xlpf_mid vctrl_mid vss lpf
xhi vss vss sel vctrl_hi vdd vss vpreset
xlpf_hi vctrl_hi vss lpf

* released preset on a held vctrl, leakage only
xoff vss vss vss vctrl_off vdd vss vpreset
voff vctrl_off 0 0.6

* one tap held on for each, driven by a test current, for the Thevenin resistance through its
* switch; own supply, so the presets' supply figure stays as it was
vdd_th vdd_th 0 {vdd}
xth_lo vss vdd_th vss vctrl_th_lo vdd_th vss vpreset
xth_mid vdd_th vss vss vctrl_th_mid vdd_th vss vpreset
xth_hi vss vss vdd_th vctrl_th_hi vdd_th vss vpreset
ith_lo 0 vctrl_th_lo dc 0 ac 1
ith_mid 0 vctrl_th_mid dc 0 ac 1
ith_hi 0 vctrl_th_hi dc 0 ac 1

* filter alone, for its element values
vac filter 0 dc 0 ac 1
xlpf_ac filter vss lpf

* every filter starts empty
.ic v(vctrl_lo)=0 v(xlpf_lo.mid)=0 v(vctrl_mid)=0 v(xlpf_mid.mid)=0
+ v(vctrl_hi)=0 v(xlpf_hi.mid)=0

.tran 1n 3u
.control
run
let vsupply = v(vdd)[0]
echo "vdd_v = $&vsupply"

foreach tap lo mid hi
  meas tran v_$tap find v(vctrl_$tap) at=2.99u
  let ratio = v_$tap / vsupply
  let tap_volts = v_$tap
  echo "tap_{$tap}_v = $&tap_volts"
  echo "tap_{$tap}_ratio = $&ratio"
  let limit = 0.99 * v_$tap
  let t_vctrl = -1
  let t_c1 = -1
  meas tran t_vctrl when v(vctrl_$tap)=$&limit rise=1
  meas tran t_c1 when v(xlpf_{$tap}.mid)=$&limit rise=1
  let settle_vctrl = (t_vctrl - 10n) * 1e9
  let settle_c1 = (t_c1 - 10n) * 1e9
  echo "settle_vctrl_{$tap}_ns = $&settle_vctrl"
  echo "settle_c1_{$tap}_ns = $&settle_c1"
end

meas tran i_off avg i(voff) from=1u to=3u
let leak = abs(i_off) * 1e9
echo "leak_off_na = $&leak"
meas tran i_supply avg i(vdd) from=2u to=3u
let supply = -i_supply * 1e6
echo "supply_presets_ua = $&supply"

* filter values from its admittance, C1+C2 at 1 kHz, R and C2 at 100 MHz
ac dec 1 1k 100meg
let admittance = -i(vac)
let omega = 2 * pi * frequency
let c_low = imag(admittance) / omega
let r_high = 1 / real(admittance)
let c_high = imag(admittance) / omega
let c_total = c_low[0] * 1e12
let lpf_c2 = c_high[length(frequency)-1] * 1e12
let lpf_c1 = c_total - lpf_c2
let lpf_r = r_high[length(frequency)-1] / 1e3
foreach tap lo mid hi
  let r_tap = real(v(vctrl_th_$tap)[0])
  echo "r_tap_{$tap}_ohm = $&r_tap"
end
echo "lpf_r_kohm = $&lpf_r"
echo "lpf_c1_pf = $&lpf_c1"
echo "lpf_c2_pf = $&lpf_c2"
.endc
.end
