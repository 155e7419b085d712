* ---------------------------------------------------------------------------
* model_delay.inc          loop delay and comparator kick at one slope
* ---------------------------------------------------------------------------
* Included after benches/model_blocks.inc. The deck supplies cx (the core at
* one code), v_start (below VL), the current source iramp that moves RAMP up
* through VH, down through VL and back up through VL, and the source vhold
* that holds the ramp cell's output at the threshold it turns at.

cramp   ramp 0 {cx}
.ic v(ramp) = {v_start}

* ramp cell steered by the latch
xramp   vdd 0 pb up cell ramp

.options method=gear
