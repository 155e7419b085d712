overlap: each range's code 0 against the range below at the search's probe code
* ---------------------------------------------------------------------------
* overlap.sp               overlap of adjacent trim ranges
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code   = 63
.param coarse = 0
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* RAMP below VL and the off plates just below their settled level
.include benches/plates.inc

* The middle range's code 63 runs near 400 ns a period at ff with passives
* high, so 14 us leaves 15 whole periods after 4 us of settling.
.options method=gear
.tran 1n 14u
.save v(clk) v(vdd)

.control

* A die whose probe count reads just above the target moves up one range, so
* code 0 there must run at least as fast as the probe code below it. The
* probe code is 63.
set worst = 100
foreach upper 1 2
  let lower_value = $upper - 1
  set lower = $&lower_value
  foreach setting 0 1
    let code_value = 63 * (1 - $setting)
    let range_value = $lower + $setting
    alterparam code = $&code_value
    alterparam coarse = $&range_value
    reset
    run
    let half = v(vdd)[length(v(vdd)) - 1] / 2
    meas tran t_first when v(clk)=$&half rise=1  td=4u
    meas tran t_last  when v(clk)=$&half rise=16 td=4u
    let freq_mhz = 15 / (t_last - t_first) / 1e6
    set freq_$setting = $&freq_mhz
  end

  * plots do not share vectors, so results travel as variables
  let overlap = ($freq_1 / $freq_0 - 1) * 100
  echo "freq_probe{$lower}_mhz = $freq_0"
  echo "freq_range{$upper}_code0_mhz = $freq_1"
  echo "overlap_{$lower}{$upper}_pct = $&overlap"
  if overlap < $worst
    set worst = $&overlap
  end
end
echo "overlap_pct = $worst"
.endc
.end
