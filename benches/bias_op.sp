bias_op: operating point and temperature sweep of vtoi and thresholds
* ---------------------------------------------------------------------------
* bias_op.sp               bias headroom and threshold drift
* ---------------------------------------------------------------------------

* supplies and reference
* The ramp applies to the start-up transient only, op and dc take the dc value.
vdd     VDD  0    dc {vdd} pwl(0 0 10u {vdd})
vref    REFS 0    0.6
rref    REFS VREF 5k

* device under test
xbias   VDD  0    VREF PB FG FG vtoi
xth     VDD  0    PB   VL VH thresholds

* ---------------------------------------------------------------------------
* other PB loads
* ---------------------------------------------------------------------------
* charge copy held at mid-ramp, measured for I/dV
xic1    ICP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xic2    ICP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
vic     ICP  0    0.6

* sink reference and comparator tails
xld1    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xld2    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xld3    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xld4    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
vld     LDP  0    0.6

.control
set num_threads=1

* operating point at the corner
op
let ota_tail_vsd    = v(vdd) - v(xbias.tail)
let follower_gate_v = v(fg)
let follower_vds    = v(xbias.hd) - v(xbias.src)
let vsd_fb          = v(xbias.tail) - v(fg)
let vdsat_fb        = abs(@m.xbias.xin_fb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ota_out_margin  = vsd_fb - vdsat_fb
let ib_ua           = 1e6 * (abs(@m.xbias.xhead1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias.xhead2.msky130_fd_pr__pfet_01v8_lvt[id]))
let vl              = v(vl)
let vh              = v(vh)
let dv              = vh - vl
let dv_per_ic_kohm  = dv / i(vic) / 1e3
print ota_tail_vsd follower_gate_v follower_vds ota_out_margin ib_ua vl vh dv dv_per_ic_kohm

* temperature sweep, 1 C steps from -40 C
dc temp -40 125 1
let dvt             = v(vh) - v(vl)
let ratio           = i(vic) / dvt
let dv_cold         = dvt[0]
let dv_room         = dvt[67]
let dv_hot          = dvt[165]
let dv_drift_cold_pct = 100 * (ratio[0] / ratio[67] - 1)
let dv_drift_hot_pct  = 100 * (ratio[165] / ratio[67] - 1)
print dv_cold dv_room dv_hot dv_drift_cold_pct dv_drift_hot_pct

* start-up from 0 V, supply ramp of 10 us, no initial conditions
save v(xbias.src) v(vdd)
tran 20n 40u uic
meas tran startup_src_v find v(xbias.src) at = 40u
let src_settled = 0.99 * startup_src_v
meas tran startup_time when v(xbias.src) = src_settled rise = 1
let startup_us = startup_time * 1e6
print startup_us
.endc

.end
