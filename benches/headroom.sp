headroom: Vsd less Vdsat of the frequency-setting copies over whole periods
* ---------------------------------------------------------------------------
* headroom.sp              mirror and steering headroom at the ramp's ends
* ---------------------------------------------------------------------------
.include cells/weyro.spice
.include benches/harness.inc

.param code   = 32
.param coarse = 2
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* RAMP below VL and the off plates just below their settled level
.include benches/plates.inc

.options method=gear
.tran 1n 8u
.save v(clk) v(vdd) v(xdut.ramp) v(xdut.vl) v(xdut.vh) v(xdut.pb)
+ v(xdut.xramp.src) v(xdut.xramp.snk) v(xdut.xramp.nref)
+ @m.xdut.xramp.xsrc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xramp.xsrc1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xramp.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xramp.xsink1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xramp.xref1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xlevels.xleg_l.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xlevels.xleg_h.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xlevels.xleg_l.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xlevels.xleg_h.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xpb.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
run

* four whole periods after 4 us of settling
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_first when v(clk)=$&half rise=1 td=4u
meas tran t_last  when v(clk)=$&half rise=5 td=4u
let freq_mhz = 4 / (t_last - t_first) / 1e6

* Vsd or Vds less Vdsat, smallest over the periods
let src_margin  = v(vdd) - v(xdut.xramp.src) - abs(@m.xdut.xramp.xsrc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_margin = v(xdut.xramp.snk) - abs(@m.xdut.xramp.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
let ref_margin  = v(vdd) - v(xdut.xramp.nref) - abs(@m.xdut.xramp.xref1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let legl_margin = v(vdd) - v(xdut.vl) - abs(@m.xdut.xlevels.xleg_l.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let legh_margin = v(vdd) - v(xdut.vh) - abs(@m.xdut.xlevels.xleg_h.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let charge_switch_v    = v(xdut.xramp.src) - v(xdut.ramp)
let discharge_switch_v = v(xdut.ramp) - v(xdut.xramp.snk)
meas tran src_margin_v  min src_margin  from=t_first to=t_last
meas tran sink_margin_v min sink_margin from=t_first to=t_last
meas tran ref_margin_v  min ref_margin  from=t_first to=t_last
meas tran legl_margin_v min legl_margin from=t_first to=t_last
meas tran legh_margin_v min legh_margin from=t_first to=t_last
meas tran ramp_top_v    max v(xdut.ramp) from=t_first to=t_last
meas tran ramp_bottom_v min v(xdut.ramp) from=t_first to=t_last
meas tran src_top_v     max v(xdut.xramp.src) from=t_first to=t_last

* currents against the PB diode's
let src_id  = abs(@m.xdut.xramp.xsrc1.msky130_fd_pr__pfet_01v8_lvt[id])
let sink_id = abs(@m.xdut.xramp.xsink1.msky130_fd_pr__nfet_01v8[id])
let legl_id = abs(@m.xdut.xlevels.xleg_l.msky130_fd_pr__pfet_01v8_lvt[id])
let legh_id = abs(@m.xdut.xlevels.xleg_h.msky130_fd_pr__pfet_01v8_lvt[id])
let pb_id   = abs(@m.xdut.xbias.xpb.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran pb_ua   avg pb_id   from=t_first to=t_last
meas tran src_min min src_id  from=t_first to=t_last
meas tran src_max max src_id  from=t_first to=t_last
meas tran sink_min min sink_id from=t_first to=t_last
meas tran sink_max max sink_id from=t_first to=t_last
meas tran legl_avg avg legl_id from=t_first to=t_last
meas tran legh_avg avg legh_id from=t_first to=t_last
meas tran vl_avg avg v(xdut.vl) from=t_first to=t_last
meas tran vh_avg avg v(xdut.vh) from=t_first to=t_last
let pb_ua_      = pb_ua * 1e6
let src_lo_pct  = 100 * (src_min / pb_ua - 1)
let src_hi_pct  = 100 * (src_max / pb_ua - 1)
let sink_lo_pct = 100 * (sink_min / (2 * pb_ua) - 1)
let sink_hi_pct = 100 * (sink_max / (2 * pb_ua) - 1)
let legl_pct    = 100 * (legl_avg / pb_ua - 1)
let legh_pct    = 100 * (legh_avg / pb_ua - 1)
let dv_mv       = 1e3 * (vh_avg - vl_avg)
* ramp and delay parts of one period
meas tran t_up_from when v(xdut.ramp)=vl_avg rise=2 td=4u
meas tran t_up_to   when v(xdut.ramp)=vh_avg rise=2 td=4u
meas tran t_dn_from when v(xdut.ramp)=vh_avg fall=2 td=4u
meas tran t_dn_to   when v(xdut.ramp)=vl_avg fall=3 td=4u
let up_ns    = 1e9 * (t_up_to - t_up_from)
let down_ns  = 1e9 * (t_dn_to - t_dn_from)
let delay_ns = 1e9 * (t_last - t_first) / 4 - up_ns - down_ns
echo "freq_mhz = $&freq_mhz"
echo "up_ns = $&up_ns"
echo "down_ns = $&down_ns"
echo "delay_ns = $&delay_ns"
echo "pb_ua = $&pb_ua_"
echo "dv_mv = $&dv_mv"
echo "ramp_top_v = $&ramp_top_v"
echo "ramp_bottom_v = $&ramp_bottom_v"
echo "src_top_v = $&src_top_v"
echo "src_margin_v = $&src_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "ref_margin_v = $&ref_margin_v"
echo "legl_margin_v = $&legl_margin_v"
echo "legh_margin_v = $&legh_margin_v"
echo "src_lo_pct = $&src_lo_pct"
echo "src_hi_pct = $&src_hi_pct"
echo "sink_lo_pct = $&sink_lo_pct"
echo "sink_hi_pct = $&sink_hi_pct"
echo "legl_pct = $&legl_pct"
echo "legh_pct = $&legh_pct"
.endc
.end
