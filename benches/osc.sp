osc: whole circuit at code 32, frequency and supply current
* ---------------------------------------------------------------------------
* osc.sp                   whole circuit at its nominal code
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code = 32
.param coarse = 0
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* RAMP below VL and the off plates just below their settled level
.include benches/plates.inc

.options method=gear
.tran 1n 12u
.save v(clk) v(vdd) i(vsupply)

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2

* twenty whole periods after 4 us of settling
meas tran t_first when v(clk)=$&half rise=1  td=4u
meas tran t_last  when v(clk)=$&half rise=21 td=4u
meas tran i_mean  avg i(vsupply) from=$&t_first to=$&t_last
let freq_mhz = 20 / (t_last - t_first) / 1e6
let idd_ua   = -i_mean * 1e6
echo "freq_mhz = $&freq_mhz"
echo "idd_ua = $&idd_ua"
.endc
.end
