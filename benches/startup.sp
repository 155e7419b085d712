startup: whole circuit from a dead supply, fast and slow ramps
* ---------------------------------------------------------------------------
* startup.sp               start-up from 0 V with no initial conditions
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code  = 32
.param coarse = 0
.param tramp = 10n
vsupply vdd  0 pwl(0 0 {tramp} {vdd})
vbench  vddb 0 pwl(0 0 {tramp} {vdd})

.options method=gear
.tran 1n 30u uic
.save v(clk) v(vdd)

.control

* 10 ns ramp
alterparam tramp = 10n
reset
tran 1n 30u uic
wrdata startup_fast.txt v(vdd) v(clk)

* 100 us ramp
alterparam tramp = 100u
reset
tran 1n 130u uic
wrdata startup_slow.txt v(vdd) v(clk)
.endc
.end
