* ---------------------------------------------------------------------------
* cmp_low.spice            low-threshold comparator, pfet input
* ---------------------------------------------------------------------------
.subckt cmp_low VDD VSS PB RAMP VL LOWN

* ---------------------------------------------------------------------------
* PTAT bias
* ---------------------------------------------------------------------------
* Weak-inversion gm falls as 1/T at a fixed current, which stretched the loop
* delay by a third from -40 to 125 C. This beta multiplier (1:8, 100 kohm)
* gives about 0.9 uA at 27 C that rises with temperature, and xfl takes a
* flat PB-derived 0.24 uA off its output to steepen the slope to about 1.7
* from -40 to 125 C. Both parts scale with 1/R, so the slope stays between
* 1.55 (ss) and 1.8 (ff).
xkick   G1    PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xm1     G1    G1   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
xm2     PT    G1   S2   VSS sky130_fd_pr__nfet_01v8     w=16   l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58
xr      S2    VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=100
xpt     PT    PT   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpc     G1    PT   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58

* flat offset current
* The start-up kick into G1 must leave xm2 sinking more than xfl sources, or
* the core rests at zero. On the kick alone xm2 sinks 1.4 to 2 times the
* xfl current at tt, ss_cold and ff_hot, -40 and 125 C, so do not widen xfl
* or narrow xkick.
xfl     PT    PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* tail
* ---------------------------------------------------------------------------
* 11 copies of xpt, 7.1 uA at 27 C, 5.5 uA at -40 C, 9.2 uA at 125 C
xtail   TAIL  PT   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=11   l=10  ad=3.19  as=3.19  pd=22.58 ps=22.58

* tail hold, about 0.5 pF
* TAIL is held while the ramp device takes over, so the ramp device works
* with its full gm for the first nanoseconds instead of half of it.
xct     TAIL  VDD  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------------------------------------------------------------------
* first stage
* ---------------------------------------------------------------------------
* input pair, 96 um2 each for 1.1 mV per device
* The lvt pfet's mismatch coefficient is 10.9 mV.um in the kit. At L = 2 the
* drain overlap on D2 is half that of a 96/1 pair.
xin_l   D1    VL   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=48   l=2   nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xin_r   D2    RAMP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=48   l=2   nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* mirror load, lvt nfet 12/4
* D2 can rise only to TAIL less a Vdsat, and TAIL falls with the pair's Vsg
* when hot. A regular 3/4 load held D1 so high that D2 rose 80 mV past it at
* fs and 125 C, which starved the gain stage and stretched the loop delay by
* 5 ns. The lvt load at W/L 3 sits about 0.2 V lower.
xld1    D1    D1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=4   ad=3.48  as=3.48  pd=24.58 ps=24.58
xld2    D2    D1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=4   ad=3.48  as=3.48  pd=24.58 ps=24.58

* clamp
* While the ramp sits above VL, xcl2 feeds the mirror's demand on D2 from
* TAIL, so D2 rests about 0.15 V below its trip level instead of at VSS, and
* xin_l keeps its balanced current. xcl1 and xcl2 are a matched pair, so at
* the trip each carries the same current into its side and adds no offset.
* xcg sets about 0.25 uA there. The rest level below the trip is
* n*kT/q*ln(I_excess/I_trip), so a larger trip current leaves D2 less to slew
* and less that grows hot.
xcl1    CG    CG   D1   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xcl2    TAIL  CG   D2   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xcg     CG    PR   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5    ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* gain stage
* ---------------------------------------------------------------------------
* The load current is set by a replica of one gain device biased from D1, the
* first stage's balanced level. The stage then trips where D2 equals D1 at
* every corner and temperature, and its rail-to-rail load hangs on the local
* diode PR rather than on PB.
xrep    PR    D1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpr     PR    PR   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4   ad=0.244 as=0.244 pd=2.26  ps=2.26

* three replica units, about 1 uA each at balance
* Short lvt units put a third of the old gate charge on D2 for the same
* current, which halves the stage's share of the delay. Their mismatch is
* divided by the first stage's gain at the trip.
xcs1    OUT1  D2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcs2    OUT1  D2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcs3    OUT1  D2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcsld1  OUT1  PR   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4   ad=0.244 as=0.244 pd=2.26  ps=2.26
xcsld2  OUT1  PR   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4   ad=0.244 as=0.244 pd=2.26  ps=2.26
xcsld3  OUT1  PR   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4   ad=0.244 as=0.244 pd=2.26  ps=2.26

* output buffer, low while RAMP < VL
xb_p    OUT2  OUT1 VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xb_n    OUT2  OUT1 VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo_p    LOWN  OUT2 VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xo_n    LOWN  OUT2 VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cw_d1   D1    VSS 2f
cw_d2   D2    VSS 2f
cw_out1 OUT1  VSS 3f
cw_out  LOWN  VSS 3f
.ends cmp_low
