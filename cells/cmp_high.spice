* ---------------------------------------------------------------------------
* cmp_high.spice           high-threshold comparator, nfet input
* ---------------------------------------------------------------------------
.subckt cmp_high VDD VSS PB RAMP VH HIGHN

* ---------------------------------------------------------------------------
* local bias
* ---------------------------------------------------------------------------
* PB drives only xref, whose drain sits on the NB diode, so no PB-gated drain
* swings. Half-width copy of the 10/10 unit for 1.25 uA.
xref    NB    PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=10  ad=0.725 as=0.725 pd=5.58  ps=5.58
xnb     NB    NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

* tail, five diode copies (6.25 uA), wide for Vdsat under 0.14 V at ss_cold
xtail1  TAIL  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail2  TAIL  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail3  TAIL  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail4  TAIL  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail5  TAIL  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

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

* mirror load, 18 um2 at W/L 0.5 for 0.5 mV per device
xld1    D1    D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=6   ad=0.87  as=0.87  pd=6.58  ps=6.58
xld2    D2    D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=6   ad=0.87  as=0.87  pd=6.58  ps=6.58

* clamp
* While the ramp sits below VH, xcl2 takes the mirror's excess from D2 into
* TAIL, so D2 rests about 0.2 V above its trip level instead of at VDD, and
* xin_h keeps its balanced current. xcl1 and xcl2 are a matched pair, so at
* the trip each carries the same 40 nA from its side and adds no offset. CG
* collapses to VSS at ss_cold, where the clamp then rests 0.27 V above trip.
xcl1    CG    CG   D1   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xcl2    TAIL  CG   D2   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xcg     CG    NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=16  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* gain stage
* ---------------------------------------------------------------------------
* The load current is set by a replica of one gain device biased from D1, the
* first stage's balanced level. The stage then trips where D2 equals D1 at
* every corner and temperature, whatever the sizes of the two stages.
xrep    NR    D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xnr     NR    NR   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42

* three replica units, about 1.6 uA each at balance
xcs1    OUT1  D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xcs2    OUT1  D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xcs3    OUT1  D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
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
