* ---------------------------------------------------------------------------
* switches.spice           trim, coarse and spread switches
* ---------------------------------------------------------------------------
* The bottom plate of a switched-off unit floats on its switch. An off switch
* is held just below its threshold, at the level VGK of a replica carrying
* about 0.5 nA a unit of switch width, so that its channel sets the plate's
* DC level: the plate settles where the channel's pull-down over the top of
* the swing balances its reverse conduction at the bottom, about 80 mV below
* VSS at the bottom of the ramp at any current that the replica sets, within
* about 15 us of a power-up. With the gate at VSS only leakage set that
* level, over milliseconds (design note 51).
.subckt switches VDD VSS PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 COARSE0 COARSE1
+ SPREAD0 SPREAD1 SPREAD2 SPREAD3 SPREAD4
+ B0 B1 B2 B3 B4 B5 BC0 BC1 S0 S1 S2 S3 S4

* off-gate level, a replica of the wide switches in weak inversion
* 0.5 uA (IB/17) into 360 um gives 0.43 to 0.66 nA a unit (0.42 um) in the
* wide switches at every corner from -40 to 125 C. The narrow switches of
* bits 0 to 2 of both banks sit at another threshold and carry 0.01 nA (ss,
* -40 C) to 1.3 nA (ff, 125 C) a unit, so their small plates settle slowly
* when slow and cold. The channels' current in the turns of the ramp
* shortens the period: by about 0.2% at this density and 0.4% at three times
* it, which settles within 5 us instead of 15 us. The replica's current sets
* VGK's impedance, about 70 kOhm, against the gate charge that each switch
* returns when it turns off.
xgk_ref  VGK PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=10 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgk_rep  VGK VGK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=36 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 1 pF, so that the gate charge of a switch turning off, up to 60 fC,
* moves VGK by no more than 60 mV, for about 70 ns
xgk_cap  VGK VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate drivers, a bit each: an inverter on the supply, then one whose low
* rail is VGK, so the gate sits at VDD for a set pin and at VGK for a clear one
xda_p0   TB0   TRIM0    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_n0   TB0   TRIM0    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p0   D0    TB0      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_n0   D0    TB0      VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_p1   TB1   TRIM1    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_n1   TB1   TRIM1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p1   D1    TB1      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_n1   D1    TB1      VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_p2   TB2   TRIM2    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_n2   TB2   TRIM2    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p2   D2    TB2      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_n2   D2    TB2      VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_p3   TB3   TRIM3    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_n3   TB3   TRIM3    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p3   D3    TB3      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_n3   D3    TB3      VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_p4   TB4   TRIM4    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_n4   TB4   TRIM4    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p4   D4    TB4      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_n4   D4    TB4      VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_p5   TB5   TRIM5    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_n5   TB5   TRIM5    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p5   D5    TB5      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_n5   D5    TB5      VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_pC0  TBC0  COARSE0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_nC0  TBC0  COARSE0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_pC0  DC0   TBC0     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_nC0  DC0   TBC0     VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_pC1  TBC1  COARSE1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_nC1  TBC1  COARSE1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_pC1  DC1   TBC1     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_nC1  DC1   TBC1     VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_pS0  TBS0  SPREAD0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_nS0  TBS0  SPREAD0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_pS0  DS0   TBS0     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_nS0  DS0   TBS0     VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_pS1  TBS1  SPREAD1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_nS1  TBS1  SPREAD1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_pS1  DS1   TBS1     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_nS1  DS1   TBS1     VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_pS2  TBS2  SPREAD2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_nS2  TBS2  SPREAD2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_pS2  DS2   TBS2     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_nS2  DS2   TBS2     VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_pS3  TBS3  SPREAD3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_nS3  TBS3  SPREAD3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_pS3  DS3   TBS3     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_nS3  DS3   TBS3     VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_pS4  TBS4  SPREAD4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_nS4  TBS4  SPREAD4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_pS4  DS4   TBS4     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_nS4  DS4   TBS4     VGK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate resistors, about 18 kOhm against the switch gate keeps ramp steps off the drivers
xr_g0    D0       G0  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g1    D1       G1  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g2    D2       G2  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g3    D3       G3  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g4    D4       G4  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_g5    D5       G5  VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gc0   DC0     GC0 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gc1   DC1     GC1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs0   DS0     GS0 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs1   DS1     GS1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs2   DS2     GS2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs3   DS3     GS3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_gs4   DS4     GS4 VSS sky130_fd_pr__res_high_po w=0.35 l=20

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

* estimated wire loads, array port to switch, and the off-gate line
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
cw_gk    VGK VSS 10f
.ends switches
