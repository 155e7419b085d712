delay: ramp against VL and VH at code 0 of the fastest range and code 63 of the slowest
* ---------------------------------------------------------------------------
* delay.sp                 ramp and thresholds for the loop delay
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code   = 0
.param coarse = 0
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* RAMP below VL and the off plates just below their settled level
.include benches/plates.inc

* Only the 6 us after 4 us of settling is kept. The slowest setting runs near
* 470 ns a period at sf with passives high, which leaves 11 or more whole
* periods against the 8 that the bench needs. The step is held to 0.5 ns so
* that the threshold crossings interpolate to well under 0.1 ns.
.options method=gear
.tran 0.5n 10u 4u 0.5n
.save v(xdut.ramp) v(xdut.vl) v(xdut.vh)

.control

* code 0 of range 0, then code 63 of range 2
foreach code 0 63
  let range_value = 2 * $code / 63
  alterparam code = $code
  alterparam coarse = $&range_value
  reset
  run
  wrdata delay_code{$code}.txt v(xdut.ramp) v(xdut.vl) v(xdut.vh)
end
.endc
.end
