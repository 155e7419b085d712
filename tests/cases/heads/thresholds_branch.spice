* two threshold legs in the form of cells/thresholds.spice, shortened
.subckt thresholds VDD VSS PB VL VH
xleg_l  VL   PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xch_l1  VL   VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrl_g   VL   L1   sky130_fd_pr__res_generic_po w=2    l=3000
xrl_h   L1   VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=15
xrh_g   VH   H001 sky130_fd_pr__res_generic_po w=2    l=40
xrh001  H001 H002 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh002  H001 VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
cw_vh   VH   VSS 20f
.ends thresholds
