* ---------------------------------------------------------------------------
* switches.spice           trim and coarse switches with gate resistors
* ---------------------------------------------------------------------------
.subckt switches VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 COARSE B0 B1 B2 B3 B4 B5 BC

* gate resistors, about 18 kOhm against the switch gate keeps ramp steps off the pins
xr_g0    TRIM0  G0 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g1    TRIM1  G1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g2    TRIM2  G2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g3    TRIM3  G3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g4    TRIM4  G4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g5    TRIM5  G5 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gc    COARSE GC VSS sky130_fd_pr__res_high_po w=0.35 l=20

* bit switches, 0.5 um a unit capacitor
* Width follows the unit count, so Coff/Cu and Ron*Cu (about 0.1 ns) are the
* same in every bit.
xsw0     B0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xsw1     B1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw2     B2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xsw3     B3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xsw4     B4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xsw5     B5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58

* coarse switch, 0.5 um a unit of the coarse capacitor (59 units)
xswc     BC GC VSS VSS sky130_fd_pr__nfet_01v8 w=29.5 l=0.15 ad=8.555 as=8.555 pd=59.58 ps=59.58

* estimated wire loads, array port to switch
* An off bit loses about its fixed load from its step, so each route is
* drawn at a width in proportion to its unit count, 0.05 fF a unit, which
* keeps the bits binary. Equal routes would weaken the LSB by 3%.
cw_b0    B0 VSS 0.05f
cw_b1    B1 VSS 0.1f
cw_b2    B2 VSS 0.2f
cw_b3    B3 VSS 0.4f
cw_b4    B4 VSS 0.8f
cw_b5    B5 VSS 1.6f
cw_bc    BC VSS 2.95f
.ends switches
