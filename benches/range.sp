range: whole circuit at code 0 of the fastest range and code 63 of the slowest
* ---------------------------------------------------------------------------
* range.sp                 untrimmed range of the trim bank
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code   = 0
.param coarse = 0
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* RAMP below VL and the off plates just below their settled level
.include benches/plates.inc

* The slowest setting runs near 480 ns a period at ff with passives high, so
* 14 us leaves 15 whole periods after 4 us of settling.
.options method=gear
.tran 1n 14u
.save v(clk) v(vdd)

.control

* fastest range, code 0
alterparam code = 0
alterparam coarse = 0
reset
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_first when v(clk)=$&half rise=1  td=4u
meas tran t_last  when v(clk)=$&half rise=16 td=4u
let freq_mhz = 15 / (t_last - t_first) / 1e6
set freq_code0_mhz = $&freq_mhz

* slowest range, code 63
alterparam code = 63
alterparam coarse = 2
reset
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_first when v(clk)=$&half rise=1  td=4u
meas tran t_last  when v(clk)=$&half rise=16 td=4u
let freq_mhz = 15 / (t_last - t_first) / 1e6
set freq_code63_mhz = $&freq_mhz

* plots do not share vectors, so the two results travel as variables
let margin_code0_pct  = ($freq_code0_mhz / 4 - 1) * 100
let margin_code63_pct = (1 - $freq_code63_mhz / 4) * 100
echo "freq_code0_mhz = $freq_code0_mhz"
echo "freq_code63_mhz = $freq_code63_mhz"
echo "margin_code0_pct = $&margin_code0_pct"
echo "margin_code63_pct = $&margin_code63_pct"
.endc
.end
