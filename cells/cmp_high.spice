* ---------------------------------------------------------------------------
* cmp_high.spice           high-threshold comparator, nfet input
* ---------------------------------------------------------------------------
.subckt cmp_high VDD VSS PB RAMP VH HIGHN

* ---------------------------------------------------------------------------
* PTAT bias
* ---------------------------------------------------------------------------
* Same core as cmp_low, so the delay holds over temperature. PB drives only
* xkick and xfl, whose drains sit on diodes, so no PB-gated drain swings.
xkick   G1    PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10  ad=0.122 as=0.122 pd=1.42  ps=1.42
xm1     G1    G1   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
xm2     PT    G1   S2   VSS sky130_fd_pr__nfet_01v8     w=16   l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58
xr      S2    VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=100
xpt     PT    PT   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpc     G1    PT   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58

* flat offset current
* About twice cmp_low's, so the tail rises about 1.9 times from -40 to 125 C and
* holds the gain stage's delay, which grows as kT/q hot. The kick is doubled
* with it, because xm2 must sink more on the kick alone than xfl sources, or
* the core can rest at zero.
xfl     PT    PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* tail, six copies of xm1
xtail   TAIL  G1   VSS  VSS sky130_fd_pr__nfet_01v8     w=12   l=4   ad=3.48  as=3.48  pd=24.58 ps=24.58

* tail hold, about 0.5 pF
* TAIL is held while the ramp device takes over, so the ramp device works
* with its full gm for the first nanoseconds instead of half of it.
xct     TAIL  VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------------------------------------------------------------------
* first stage
* ---------------------------------------------------------------------------
* input pair, regular nfet 16/1 for 0.84 mV per device (1.2 mV for the pair)
xin_h   D1    VH   TAIL VSS sky130_fd_pr__nfet_01v8     w=16   l=1   nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xin_r   D2    RAMP TAIL VSS sky130_fd_pr__nfet_01v8     w=16   l=1   nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* mirror load, 72 um2 at W/L 2
* The wide load lowers the replica's current for a short gain stage.
xld1    D1    D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=12   l=6   ad=3.48  as=3.48  pd=24.58 ps=24.58
xld2    D2    D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=12   l=6   ad=3.48  as=3.48  pd=24.58 ps=24.58

* clamp
* While the ramp sits below VH, xcl2 takes the mirror's excess from D2 into
* TAIL, so D2 rests a little above its trip level instead of at VDD, and
* xin_h keeps its balanced current. xcl1 and xcl2 are a matched pair, so at
* the trip each carries the same current from its side and adds no offset.
* Both wells sit on D1, which equals D2 at the trip. With the wells on VDD the
* body effect pulled CG to VSS at 1.62 V, the clamp rested far above the trip
* and the delay grew 0.9 ns at ss. The 1.25 um length keeps DIBL from giving
* xcl2, with 1 V across it, more current than the diode xcl1 at ff and 125 C.
* xcg sets about 0.4 uA at the trip, so the clamp level above the trip, which
* grows with kT/q, adds little delay when hot.
* W = 5: at W = 20 the lvt pair leaked hot, the diode xcl1 sat at 57 mV and
* left its triode edge, and xcl2 took more than its share from D2 at the
* trip (offset -1.98 mV at fs and 125 C). The narrow pair runs its diode
* saturated and puts less charge on D2.
xcl1    CG    CG   D1   D1  sky130_fd_pr__pfet_01v8_lvt w=5    l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcl2    TAIL  CG   D2   D1  sky130_fd_pr__pfet_01v8_lvt w=5    l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcg     CG    G1   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* gain stage
* ---------------------------------------------------------------------------
* The load current is set by a replica of one gain device biased from D1, the
* first stage's balanced level. The stage then trips where D2 equals D1 at
* every corner and temperature, whatever the sizes of the two stages.
xrep    NR    D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnr     NR    NR   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42

* three replica units at L = 1.25
* A shorter length puts less gate charge on D2, but short units lose the
* gain that holds the trip on D1 against DIBL. At ff_hot and 125 C the
* offset read -2.1 mV at L = 0.5 and -0.97 mV at L = 1, against -0.71 mV here.
xcs1    OUT1  D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcs2    OUT1  D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcs3    OUT1  D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcsld1  OUT1  NR   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xcsld2  OUT1  NR   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xcsld3  OUT1  NR   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42

* output inverter, low while RAMP > VH
xo_p    HIGHN OUT1 VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xo_n    HIGHN OUT1 VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cw_d1   D1    VSS 2f
cw_d2   D2    VSS 2f
cw_out1 OUT1  VSS 3f
cw_out  HIGHN VSS 3f
.ends cmp_high
