Preset taps and their source resistance, from a sweep of vctrl with one tap switched on

vdd vdd 0 {vdd}
vhold hold 0 0
vlo lo 0 0
vhi hi 0 0
vvc vctrl 0 0.6

xpreset hold lo hi vctrl vdd 0 vpreset
xlpf vctrl 0 lpf

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let level = v(vdd)
set level = "$&level"

alter vlo dc = $level
dc vvc 0.2 1.0 0.01
let iout = i(vvc)
wrdata preset_lo.txt v(vctrl) iout

alter vlo dc = 0
alter vhold dc = $level
dc vvc 0.2 1.0 0.01
let iout = i(vvc)
wrdata preset_mid.txt v(vctrl) iout

alter vhold dc = 0
alter vhi dc = $level
dc vvc 0.2 1.0 0.01
let iout = i(vvc)
wrdata preset_hi.txt v(vctrl) iout
.endc
