trip: thresholds at the instant the ramp crosses them, fastest code 0 and slowest code 63
* ---------------------------------------------------------------------------
* trip.sp                  threshold error at each comparator trip
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code   = 0
.param coarse = 0
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* RAMP below VL and the off plates just below their settled level
.include benches/plates.inc

.options method=gear
.tran 0.5n 10u
.save v(xdut.ramp) v(xdut.vl) v(xdut.vh) v(xdut.pb)

.control
set num_threads=1

* static thresholds
* The operating point holds the latch still, so VL, VH and PB carry no kick.
op
let vl_dc = v(xdut.vl)
let vh_dc = v(xdut.vh)
set vl_static = $&vl_dc
set vh_static = $&vh_dc

* fastest range at code 0, then slowest range at code 63
foreach range 0 2
  let code_value = 63 * $range / 2
  alterparam code = $&code_value
  alterparam coarse = $range
  reset
  run

  * four crossings of each threshold after 6 us of settling
  foreach crossing 1 2 3 4
    meas tran t_low when v(xdut.ramp)=v(xdut.vl) fall=$crossing td=6u
    meas tran t_high when v(xdut.ramp)=v(xdut.vh) rise=$crossing td=6u
    meas tran vl_trip find v(xdut.vl) at=t_low
    meas tran vh_trip find v(xdut.vh) at=t_high
    let vl_error = (vl_trip - $vl_static) * 1e3
    let vh_error = (vh_trip - $vh_static) * 1e3
    echo "vl_trip_error_mv = $&vl_error"
    echo "vh_trip_error_mv = $&vh_error"
  end

  meas tran pb_pp pp v(xdut.pb) from=6u to=10u
  meas tran vl_pp pp v(xdut.vl) from=6u to=10u
  meas tran vh_pp pp v(xdut.vh) from=6u to=10u
  let pb_ripple = pb_pp * 1e3
  let vl_ripple = vl_pp * 1e3
  let vh_ripple = vh_pp * 1e3
  echo "range = $range"
  echo "pb_ripple_mv = $&pb_ripple"
  echo "vl_ripple_mv = $&vl_ripple"
  echo "vh_ripple_mv = $&vh_ripple"
end
.endc
.end
