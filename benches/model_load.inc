* ---------------------------------------------------------------------------
* model_load.inc           RAMP load charge along one ramp direction
* ---------------------------------------------------------------------------
* Included after benches/model_blocks.inc. The deck supplies steer (1 to
* charge, 0 to discharge), v_from and v_to (the ramp's ends) and slope (V/s,
* positive). The source current less the ramp cell's DC current at the same
* voltage is the charge that the comparators, the ramp cell and the wiring
* take, at the slope of the running oscillator.

vsteer  steer_in 0 {vdd * (1 - steer)}
xsteer  steer_in 0 0 vddb vddb steer_node sky130_fd_sc_hd__inv_1
xramp   vdd 0 pb steer_node ramp ramp

* held for 50 ns, then ramped at the oscillator's slope
.param t_move = {abs(v_to - v_from) / slope}
vramp   ramp 0 pwl(0 {v_from} 50n {v_from} {50n + t_move} {v_to} {100n + t_move} {v_to})

.options method=gear
.tran 0.05n {80n + t_move} 0 0.05n

.control
set num_threads=1
run
wrdata load.txt v(ramp) i(vramp)
.endc
