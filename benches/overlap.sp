overlap: slow range code 0 against the fast range at the search's probe code
* ---------------------------------------------------------------------------
* overlap.sp               overlap of the two trim ranges
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code   = 63
.param coarse = 0
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* The operating point can settle on the balanced point of cmp_low with the
* latch half way, where a noiseless transient may stay, so the ramp starts
* below VL.
.ic v(xdut.ramp)=0.2

.options method=gear
.tran 1n 12u
.save v(clk) v(vdd)

.control

* fast range at the search's probe code, 63
alterparam code = 63
alterparam coarse = 0
reset
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_first when v(clk)=$&half rise=1  td=4u
meas tran t_last  when v(clk)=$&half rise=21 td=4u
let freq_mhz = 20 / (t_last - t_first) / 1e6
set freq_probe_mhz = $&freq_mhz

* slow range, code 0
alterparam code = 0
alterparam coarse = 1
reset
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_first when v(clk)=$&half rise=1  td=4u
meas tran t_last  when v(clk)=$&half rise=21 td=4u
let freq_mhz = 20 / (t_last - t_first) / 1e6
set freq_slow0_mhz = $&freq_mhz

* A die whose probe count reads just above the target moves to the slow
* range, so slow code 0 must run at least as fast as the probe code.
let overlap_pct = ($freq_slow0_mhz / $freq_probe_mhz - 1) * 100
echo "freq_probe_mhz = $freq_probe_mhz"
echo "freq_slow0_mhz = $freq_slow0_mhz"
echo "overlap_pct = $&overlap_pct"
.endc
.end
