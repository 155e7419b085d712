cmp_delay: comparator loop delays at the ramp slopes of codes 0 and 63, and static offsets
* ---------------------------------------------------------------------------
* cmp_delay.sp             comparator delays and offsets against ramp slope
* ---------------------------------------------------------------------------

* bias and thresholds as in the macro
vsupply vdd 0 {vdd}
vref    vref_src 0 0.6
rref    vref_src vref 5k
xbias   vdd 0 vref pb fg fg vtoi
xlevels vdd 0 pb vl vh thresholds

* ---------------------------------------------------------------------------
* timing ramp
* ---------------------------------------------------------------------------
* From 0.25 V up to 1.45 V at 10 uA, then down to 0.15 V, where it is held.
* The wide swing keeps both thresholds inside it when a mismatch sample moves
* the bias by 15%, and the comparators' input pairs take some of the charge.
* VH reaches 1.09 V at fs and 125 C, and a ramp that turned at 1.25 V crossed
* it by only 7 mV there.
.param ctiming = 2.1p
.param t_top   = {1.2*ctiming/10u}
.param t_end   = {t_top + 1n + 1.3*ctiming/10u}
iramp   0 ramp pwl(0 10u {t_top} 10u {t_top+1n} -10u {t_end} -10u {t_end+1n} 0)
cramp   ramp 0 {ctiming}
.ic v(ramp) = 0.25

* comparators into the latch
xlow    vdd 0 pb ramp vl lown  cmp_low
xhigh   vdd 0 pb ramp vh highn cmp_high
xstate  vdd 0 lown highn up dn latch

* ---------------------------------------------------------------------------
* static offset
* ---------------------------------------------------------------------------
* A second set of thresholds and comparators sees a ramp of 1 mV/us across
* each threshold, from 40 mV on the idle side to 40 mV beyond it. At this slope
* the delay adds less than 0.2 mV, so the trip point less the threshold is the
* offset. The copy keeps the fast comparators' thresholds free of extra load.
xlevels_s vdd 0 pb vl_s vh_s thresholds
vslow_h ramp_h vh_s pwl(0 -40m 80u  40m)
vslow_l ramp_l vl_s pwl(0  40m 80u -40m)
xlow_s   vdd 0 pb ramp_l vl_s lown_s  cmp_low
xhigh_s  vdd 0 pb ramp_h vh_s highn_s cmp_high
xstate_s vdd 0 lown_s highn_s up_s dn_s latch

.options method=gear
.tran 0.05n 1100n 0 0.2n
.save v(ramp) v(vl) v(vh) v(lown) v(highn) v(lown_s) v(highn_s) v(vdd)

.control
* delays at codes 0 and 63
foreach cap_pf 2.1 3.9
  let cap_f = $cap_pf * 1e-12
  alterparam ctiming = $&cap_f
  reset
  run
  let half  = v(vdd)[length(v(vdd)) - 1] / 2
  let vh_dc = v(vh)[length(v(vh)) - 1]
  let vl_dc = v(vl)[length(v(vl)) - 1]
  meas tran t_up   when v(ramp)=$&vh_dc rise=1
  meas tran t_high when v(highn)=$&half fall=1
  meas tran t_down when v(ramp)=$&vl_dc fall=1
  meas tran t_low  when v(lown)=$&half fall=1
  let td_high_ns = (t_high - t_up) * 1e9
  let td_low_ns  = (t_low - t_down) * 1e9
  let td_sum_ns  = td_high_ns + td_low_ns
  echo "ramp_cap_pf = $cap_pf"
  echo "td_high_ns = $&td_high_ns"
  echo "td_low_ns = $&td_low_ns"
  echo "td_sum_ns = $&td_sum_ns"
end

* trip points on the slow ramp
tran 10n 80u 0 10n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_trip_h when v(highn_s)=$&half fall=1
meas tran t_trip_l when v(lown_s)=$&half fall=1
let offset_high_mv = (-40e-3 + t_trip_h * 1e3) * 1e3
let offset_low_mv  = (40e-3 - t_trip_l * 1e3) * 1e3
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
.endc
.end
