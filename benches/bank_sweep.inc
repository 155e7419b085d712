* ---------------------------------------------------------------------------
* bank_sweep.inc           code sweep and step figures of the bank
* ---------------------------------------------------------------------------
* The deck supplies vddb, the pin sources vtin0 to vtin5, vtinc0, vtinc1 and
* vtsp0 to vtsp4 (a low input sets the pin, and the spread pins start at the
* centre code 16), vramp driving RAMP of the core under test and vtiming
* driving the timing capacitor alone, each on one ramp that rises a second
* time from v_from at t_from to v_to at t_to, and the stop time t_stop.

.options method=gear
.control
set num_threads=1
op
set here = $curplot
setplot const
let supply = {$here}.vddb
destroy {$here}
let caps = vector(192)
let timing = 0

* every code of each range, range k at caps[64k] to caps[64k + 63]
let range = 0
while range < 3
  let level = (range lt 1) * supply
  alter vtinc0 dc = $&level
  let level = (range lt 2) * supply
  alter vtinc1 dc = $&level
  let code = 0
  while code < 64
    let bit = 0
    while bit < 6
      let set = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
      let level = (1 - set) * supply
      alter vtin$&bit dc = $&level
      let bit = bit + 1
    end
    tran 0.5n $&t_stop 0 0.5n
    meas tran q_now integ i(vramp) from=$&t_from to=$&t_to
    meas tran q_alone integ i(vtiming) from=$&t_from to=$&t_to
    let now = -q_now / (v_to - v_from)
    let alone = -q_alone / (v_to - v_from)
    set here = $curplot
    setplot const
    let slot = 64 * range + code
    let caps[slot] = {$here}.now
    let timing = {$here}.alone
    destroy {$here}
    let code = code + 1
  end
  let range = range + 1
end

* every spread code at code 32 of the middle range, last of the sweep above
* but for its code
let spread_caps = vector(32)
let bit = 0
while bit < 6
  let level = (bit ne 5) * supply
  alter vtin$&bit dc = $&level
  let bit = bit + 1
end
let level = 0
alter vtinc0 dc = $&level
let level = supply
alter vtinc1 dc = $&level
let spread = 0
while spread < 32
  let bit = 0
  while bit < 5
    let set = floor(spread / 2^bit) - 2 * floor(spread / 2^(bit + 1))
    let level = (1 - set) * supply
    alter vtsp$&bit dc = $&level
    let bit = bit + 1
  end
  tran 0.5n $&t_stop 0 0.5n
  meas tran q_now integ i(vramp) from=$&t_from to=$&t_to
  let now = -q_now / (v_to - v_from)
  set here = $curplot
  setplot const
  let spread_caps[spread] = {$here}.now
  destroy {$here}
  let spread = spread + 1
end

* steps of each range
* A step in % falls along the range as C grows, so the bits' balance is
* judged on the steps in farads against the range's mean step. A step under
* 1 ppm is taken as no rise, because two codes of equal capacitance differ by
* rounding alone.
let monotonic = 1
let range = 0
while range < 3
  let first = 64 * range
  let last  = first + 63
  let part  = caps[first, last]
  let up    = 100 * (part[1,63] - part[0,62]) / part[0,62]
  let rise  = part[1,63] - part[0,62]
  let mean  = (part[63] - part[0]) / 63
  if vecmin(up) le 1e-4
    let monotonic = 0
  end
  let step_max  = vecmax(up)
  let step_min  = vecmin(up)
  let step_mean = mean * 1e15
  let step_high = vecmax(rise) / mean
  let step_low  = vecmin(rise) / mean
  set k = $&range
  echo "step_max_range{$k}_pct = $&step_max"
  echo "step_min_range{$k}_pct = $&step_min"
  echo "step_mean_range{$k}_ff = $&step_mean"
  echo "step_high_range{$k}_rel = $&step_high"
  echo "step_low_range{$k}_rel = $&step_low"
  let range = range + 1
end

* steps of the spread bank, judged as the trim ranges
let up   = 100 * (spread_caps[1,31] - spread_caps[0,30]) / spread_caps[0,30]
let rise = spread_caps[1,31] - spread_caps[0,30]
let mean = (spread_caps[31] - spread_caps[0]) / 31
if vecmin(up) le 1e-4
  let monotonic = 0
end
let spread_step_max_pct  = vecmax(up)
let spread_step_min_pct  = vecmin(up)
let spread_step_mean_ff  = mean * 1e15
let spread_step_high_rel = vecmax(rise) / mean
let spread_step_low_rel  = vecmin(rise) / mean
echo "spread_step_max_pct = $&spread_step_max_pct"
echo "spread_step_min_pct = $&spread_step_min_pct"
echo "spread_step_mean_ff = $&spread_step_mean_ff"
echo "spread_step_high_rel = $&spread_step_high_rel"
echo "spread_step_low_rel = $&spread_step_low_rel"

* overlap of adjacent ranges at the search's probe code 63
let overlap_01  = 100 * (caps[63] / caps[64] - 1)
let overlap_12  = 100 * (caps[127] / caps[128] - 1)
let overlap_pct = overlap_01
if overlap_12 lt overlap_01
  let overlap_pct = overlap_12
end

* ends of the trim and the timing capacitor alone
let c_range0_code0_pf  = caps[0] * 1e12
let c_range2_code63_pf = caps[191] * 1e12
let c_timing_pf        = timing * 1e12
echo "monotonic = $&monotonic"
echo "c_range0_code0_pf = $&c_range0_code0_pf"
echo "c_range2_code63_pf = $&c_range2_code63_pf"
echo "c_timing_pf = $&c_timing_pf"
echo "overlap_01_pct = $&overlap_01"
echo "overlap_12_pct = $&overlap_12"
echo "overlap_pct = $&overlap_pct"
.endc
