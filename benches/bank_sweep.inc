* ---------------------------------------------------------------------------
* bank_sweep.inc           code sweep and step figures of the bank
* ---------------------------------------------------------------------------
* The deck supplies vddb, the pin sources vtin0 to vtin5 and vtinc (a low
* input sets the pin), vramp driving RAMP of the core under test and
* vtiming driving the timing capacitor alone, each with ac 1.

.control
set num_threads=1
op
set here = $curplot
setplot const
let supply = {$here}.vddb
destroy {$here}
let fast = vector(64)
let slow = vector(64)
let timing = 0

* every code of the fast range, then of the slow range
let range = 0
while range < 2
  let level = (1 - range) * supply
  alter vtinc dc = $&level
  let code = 0
  while code < 64
    let bit = 0
    while bit < 6
      let set = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
      let level = (1 - set) * supply
      alter vtin$&bit dc = $&level
      let bit = bit + 1
    end
    ac lin 1 4meg 4meg
    let now = -imag(i(vramp)) / (2 * pi * 4e6)
    let alone = -imag(i(vtiming)) / (2 * pi * 4e6)
    set here = $curplot
    setplot const
    if range = 0
      let fast[code] = {$here}.now
    else
      let slow[code] = {$here}.now
    end
    let timing = {$here}.alone
    destroy {$here}
    let code = code + 1
  end
  let range = range + 1
end

* steps within each range, in % of the lower code
* A step under 1 ppm is taken as no rise, because two codes of equal
* capacitance differ by rounding alone.
let up_fast = 100 * (fast[1,63] - fast[0,62]) / fast[0,62]
let up_slow = 100 * (slow[1,63] - slow[0,62]) / slow[0,62]

* steps in farads against the range's mean step
* A step in % falls along the range as C grows, so the bits' balance is
* judged on the steps themselves.
let rise_fast = fast[1,63] - fast[0,62]
let rise_slow = slow[1,63] - slow[0,62]
let mean_fast = (fast[63] - fast[0]) / 63
let mean_slow = (slow[63] - slow[0]) / 63
let monotonic = 0
if vecmin(up_fast) > 1e-4 & vecmin(up_slow) > 1e-4
  let monotonic = 1
end

* figures, with the slow end of the fast range as the search's probe code
let c_fast0_pf    = fast[0] * 1e12
let c_slow63_pf   = slow[63] * 1e12
let c_timing_pf   = timing * 1e12
let step_max_fast = vecmax(up_fast)
let step_min_fast = vecmin(up_fast)
let step_max_slow = vecmax(up_slow)
let step_min_slow = vecmin(up_slow)
let overlap_pct   = 100 * (fast[63] / slow[0] - 1)
let step_mean_fast_ff  = mean_fast * 1e15
let step_mean_slow_ff  = mean_slow * 1e15
let step_high_fast_rel = vecmax(rise_fast) / mean_fast
let step_low_fast_rel  = vecmin(rise_fast) / mean_fast
let step_high_slow_rel = vecmax(rise_slow) / mean_slow
let step_low_slow_rel  = vecmin(rise_slow) / mean_slow
echo "monotonic = $&monotonic"
echo "c_fast0_pf = $&c_fast0_pf"
echo "c_slow63_pf = $&c_slow63_pf"
echo "c_timing_pf = $&c_timing_pf"
echo "step_max_fast_pct = $&step_max_fast"
echo "step_min_fast_pct = $&step_min_fast"
echo "step_max_slow_pct = $&step_max_slow"
echo "step_min_slow_pct = $&step_min_slow"
echo "overlap_pct = $&overlap_pct"
echo "step_mean_fast_ff = $&step_mean_fast_ff"
echo "step_mean_slow_ff = $&step_mean_slow_ff"
echo "step_high_fast_rel = $&step_high_fast_rel"
echo "step_low_fast_rel = $&step_low_fast_rel"
echo "step_high_slow_rel = $&step_high_slow_rel"
echo "step_low_slow_rel = $&step_low_slow_rel"
.endc
