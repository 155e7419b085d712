loop: V-to-I OTA loop gain, broken for AC at the follower gate
* ---------------------------------------------------------------------------
* loop.sp                  V-to-I loop gain and phase margin
* ---------------------------------------------------------------------------

* supplies and reference
vdd     VDD  0    {vdd}
vref    REFS 0    0.6
rref    REFS VREF 5k

* ---------------------------------------------------------------------------
* vtoi with the follower gate on its own net
* ---------------------------------------------------------------------------
* GATE loses the follower's input capacitance, which raises the crossover, so
* the margin read here is the pessimistic one.

xbias   VDD  0    VREF PB GATE FG vtoi

* loop break, closed at DC and open above a few mHz
lbrk    GATE FG   1e6
cinj    INJ  FG   1
vinj    INJ  0    dc 0 ac 1

* ---------------------------------------------------------------------------
* PB loads
* ---------------------------------------------------------------------------
xth     VDD  0    PB   VL VH thresholds

* ramp source and sink reference, four units
xrp1    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xrp2    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xrp3    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xrp4    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58

* comparator tails, two units
xcp1    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xcp2    LDP  PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
vld     LDP  0    0.6

.control
set num_threads=1
op
let loop_src_v = v(xbias.src)
print loop_src_v

ac dec 40 100 1e10
let gain    = -v(gate) / v(fg)
let gain_db = db(gain)
let phase   = 180 / pi * cph(gain)
meas ac ugf_hz    when gain_db = 0
meas ac phase_ugf find phase at = ugf_hz
meas ac dc_gain_db find gain_db at = 100
let phase_margin_deg = 180 + phase_ugf
let loop_ugf_mhz     = ugf_hz / 1e6
let loop_dc_gain_db  = dc_gain_db
print phase_margin_deg loop_ugf_mhz loop_dc_gain_db
.endc

.end
