cp: static up and down currents over vctrl, mismatch and disabled leakage

vdd vdd 0 {vdd}
vss vss 0 0

* Every pump takes ib from its own bias block, so Icp carries the bias's shape over corners.
* The bias outputs the pump doesn't use are left open.
ven en 0 {vdd}

* static pump, switch gates as DC levels, own supply sense
vsense vdd vdd_cp 0
xbias vdd ib ib_cml ib_buf ib_vco vdd vss bias
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vvc vctrl 0 0.6
xcp up upb dn dnb en ib vctrl vdd_cp vss cp

.control
* idle supply of the static pump, its ib excluded
op
let supply = i(vsense) * 1e6
echo "supply_idle_ua = $&supply"
let vsupply = v(vdd)
set vsup = "$&vsupply"

* up only, then dn only, over the control range
alter vup dc = $vsup
alter vupb dc = 0
dc vvc 0.35 0.85 0.05
let iup = i(vvc) * 1e6
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = $vsup
alter vdnb dc = 0
dc vvc 0.35 0.85 0.05
let idn = -i(vvc) * 1e6
let iup = dc1.iup
let mismatch = 200 * (iup - idn) / (iup + idn)
let vc = 0.35 + 0.05 * vector(11)

let index = 0
while index < length(vc)
  let tag = floor(vc[index] * 100 + 0.5)
  set tag = "0$&tag"
  let up_now = iup[index]
  let dn_now = idn[index]
  let mismatch_now = mismatch[index]
  echo "icp_up_ua_v$tag = $&up_now"
  echo "icp_dn_ua_v$tag = $&dn_now"
  echo "mismatch_pct_v$tag = $&mismatch_now"
  let index = index + 1
end
let worst = vecmax(abs(mismatch))
let low = vecmin(iup)
let low2 = vecmin(idn)
let high = vecmax(iup)
let high2 = vecmax(idn)
if low2 < low
  let low = low2
end
if high2 > high
  let high = high2
end
echo "mismatch_max_pct = $&worst"
let icp_mid = (iup[5] + idn[5]) / 2
set icp_mid = "$&icp_mid"
echo "icp_mid_ua = $&icp_mid"
echo "icp_min_ua = $&low"
echo "icp_max_ua = $&high"

* disabled, dn then up steering to vctrl
alter ven dc = 0
dc vvc 0.35 0.85 0.05
let off_dn = abs(i(vvc))
alter vup dc = $vsup
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vsup
dc vvc 0.35 0.85 0.05
let off_up = abs(i(vvc))
let off_dn = dc3.off_dn
let leak = vecmax(off_up)
if vecmax(off_dn) > leak
  let leak = vecmax(off_dn)
end
let leak = leak * 1e9
echo "i_disabled_na = $&leak"
.endc
.end
