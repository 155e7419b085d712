* ---------------------------------------------------------------------------
* ramp.spice               charge and discharge current steering
* ---------------------------------------------------------------------------
.subckt ramp VDD VSS PB UP RAMP

* direction
xinv_p  UPB UP  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n  UPB UP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* charge source, two 9.55/10 mirror units for IC = 0.955 IB
* The 4.5% below the legs' unit centres the trim ranges on 4.000 MHz between
* the fastest and slowest pairings of process and passives with 11.40 um plates.
xsrc1   SRC  PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.55 l=10 ad=2.77 as=2.77 pd=19.68 ps=19.68
xsrc2   SRC  PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.55 l=10 ad=2.77 as=2.77 pd=19.68 ps=19.68

* charge steering, dump to ground keeps the source in saturation between phases
* lvt switches, because a regular pfet needs about 1.15 V of Vsg at ss and
* held SRC there, which left the source 0.1 V of headroom at 1.62 V.
xchg    RAMP UPB SRC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumpp  VSS  UP  SRC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink reference, one unit into an nfet diode, sink of two diode copies
* The 1:2 step saves a unit of supply current. 10/10 nfets keep the ID/IC
* sigma near 0.4%, and the sink holds saturation down to 0.3 V at ss_cold.
xref1   NREF PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.55 l=10 ad=2.77 as=2.77 pd=19.68 ps=19.68
xdiode  NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink1  SNK  NREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2  SNK  NREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* discharge steering, dump from the supply
xdis    RAMP UPB SNK VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpn  VDD  UP  SNK VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_src  SRC  VSS 5f
cw_snk  SNK  VSS 5f
cw_upb  UPB  VSS 3f
.ends ramp
