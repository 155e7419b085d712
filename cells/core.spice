* ---------------------------------------------------------------------------
* core.spice               MIM array: timing plates, bank, coarse, spread
* ---------------------------------------------------------------------------
* The bank, both coarse capacitors and the spread bank are built of one
* 2.40 um unit (13.0 fF at typical), so their ratios hold at every capacitor
* corner. The timing capacitor is a few large plates, whose edge term moves
* them less than the units at the capacitor corners. Top plates are on RAMP.
* The dummy ring of the layout has both plates on VSS and is not listed here.
* The counts and the sides must match N_PLATES, PLATE, UNIT, N_COARSE and
* SPREAD_BITS in layout/core.py.
.subckt core RAMP VSS B0 B1 B2 B3 B4 B5 BC0 BC1 S0 S1 S2 S3 S4

* timing capacitor, 4 plates of 9.64 um (about 0.20 pF each at typical)
* The plates gave up the 16 spread units that sit on RAMP at the centre code.
xct_1    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=9.64 l=9.64
xct_2    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=9.64 l=9.64
xct_3    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=9.64 l=9.64
xct_4    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=9.64 l=9.64

* bit 0, 1 unit
xcb0_1   RAMP B0  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* bit 1, 2 units
xcb1_1   RAMP B1  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb1_2   RAMP B1  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* bit 2, 4 units
xcb2_1   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb2_2   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb2_3   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb2_4   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* bit 3, 8 units
xcb3_1   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb3_2   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb3_3   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb3_4   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb3_5   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb3_6   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb3_7   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb3_8   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* bit 4, 16 units
xcb4_1   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_2   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_3   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_4   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_5   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_6   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_7   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_8   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_9   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_10  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_11  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_12  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_13  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_14  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_15  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb4_16  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* bit 5, 32 units
xcb5_1   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_2   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_3   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_4   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_5   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_6   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_7   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_8   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_9   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_10  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_11  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_12  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_13  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_14  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_15  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_16  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_17  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_18  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_19  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_20  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_21  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_22  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_23  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_24  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_25  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_26  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_27  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_28  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_29  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_30  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_31  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcb5_32  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* coarse capacitor 0, 62 units
xcc0_1   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_2   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_3   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_4   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_5   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_6   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_7   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_8   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_9   RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_10  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_11  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_12  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_13  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_14  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_15  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_16  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_17  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_18  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_19  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_20  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_21  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_22  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_23  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_24  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_25  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_26  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_27  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_28  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_29  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_30  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_31  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_32  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_33  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_34  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_35  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_36  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_37  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_38  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_39  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_40  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_41  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_42  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_43  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_44  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_45  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_46  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_47  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_48  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_49  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_50  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_51  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_52  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_53  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_54  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_55  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_56  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_57  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_58  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_59  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_60  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_61  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc0_62  RAMP BC0 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* coarse capacitor 1, 62 units
xcc1_1   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_2   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_3   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_4   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_5   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_6   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_7   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_8   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_9   RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_10  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_11  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_12  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_13  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_14  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_15  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_16  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_17  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_18  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_19  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_20  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_21  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_22  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_23  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_24  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_25  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_26  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_27  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_28  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_29  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_30  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_31  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_32  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_33  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_34  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_35  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_36  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_37  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_38  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_39  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_40  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_41  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_42  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_43  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_44  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_45  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_46  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_47  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_48  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_49  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_50  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_51  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_52  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_53  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_54  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_55  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_56  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_57  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_58  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_59  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_60  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_61  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcc1_62  RAMP BC1 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* spread bit 0, 1 unit
xcs0_1   RAMP S0  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* spread bit 1, 2 units
xcs1_1   RAMP S1  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs1_2   RAMP S1  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* spread bit 2, 4 units
xcs2_1   RAMP S2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs2_2   RAMP S2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs2_3   RAMP S2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs2_4   RAMP S2  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* spread bit 3, 8 units
xcs3_1   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs3_2   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs3_3   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs3_4   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs3_5   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs3_6   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs3_7   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs3_8   RAMP S3  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40

* spread bit 4, 16 units
xcs4_1   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_2   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_3   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_4   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_5   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_6   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_7   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_8   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_9   RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_10  RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_11  RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_12  RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_13  RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_14  RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_15  RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
xcs4_16  RAMP S4  sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40
.ends core
