* ---------------------------------------------------------------------------
* switches.spice           trim, coarse and spread switches
* ---------------------------------------------------------------------------
.subckt switches VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 COARSE0 COARSE1
+ SPREAD0 SPREAD1 SPREAD2 SPREAD3 SPREAD4
+ B0 B1 B2 B3 B4 B5 BC0 BC1 S0 S1 S2 S3 S4

* gate resistors, about 18 kOhm against the switch gate keeps ramp steps off the pins
xr_g0    TRIM0   G0  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g1    TRIM1   G1  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g2    TRIM2   G2  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g3    TRIM3   G3  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g4    TRIM4   G4  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g5    TRIM5   G5  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gc0   COARSE0 GC0 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gc1   COARSE1 GC1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs0   SPREAD0 GS0 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs1   SPREAD1 GS1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs2   SPREAD2 GS2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs3   SPREAD3 GS3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs4   SPREAD4 GS4 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* bit switches, 0.42 um a unit capacitor
* Width follows the unit count, so Coff/Cu and Ron*Cu (about 0.1 ns) are the
* same in every bit. The LSB sits at the kit's narrowest device.
xsw0     B0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsw1     B1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsw2     B2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsw3     B3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.30  ps=7.30
xsw4     B4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsw5     B5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* coarse switches, 0.42 um a unit of each coarse capacitor (62 units)
xswc0    BC0 GC0 VSS VSS sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 ad=7.5516 as=7.5516 pd=52.66 ps=52.66
xswc1    BC1 GC1 VSS VSS sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 ad=7.5516 as=7.5516 pd=52.66 ps=52.66

* spread switches, sized as the bank's bits of the same unit count
xsws0    S0 GS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsws1    S1 GS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsws2    S2 GS2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsws3    S3 GS3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.30  ps=7.30
xsws4    S4 GS4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* estimated wire loads, array port to switch
* An off bit loses about its fixed load from its step, so each route is
* drawn at a width in proportion to its unit count, 0.05 fF a unit, which
* keeps the bits binary. Equal routes would weaken the LSB by 3%.
cw_b0    B0  VSS 0.05f
cw_b1    B1  VSS 0.1f
cw_b2    B2  VSS 0.2f
cw_b3    B3  VSS 0.4f
cw_b4    B4  VSS 0.8f
cw_b5    B5  VSS 1.6f
cw_bc0   BC0 VSS 3.0f
cw_bc1   BC1 VSS 3.0f
cw_s0    S0  VSS 0.05f
cw_s1    S1  VSS 0.1f
cw_s2    S2  VSS 0.2f
cw_s3    S3  VSS 0.4f
cw_s4    S4  VSS 0.8f
.ends switches
