* ---------------------------------------------------------------------------
* core.spice               MIM array: timing plates, bank, coarse capacitor
* ---------------------------------------------------------------------------
* The bank and the coarse capacitor are built of one 2.64 um unit (15.6 fF at
* typical), so their ratio holds at every capacitor corner. The timing
* capacitor is a few large plates, whose edge term moves them less than the
* units at the capacitor corners. Top plates are on RAMP. The dummy ring of
* the layout has both plates on VSS and is not listed here. The counts and
* the plate side must match N_PLATES, PLATE and N_COARSE in layout/core.py.
.subckt core RAMP VSS B0 B1 B2 B3 B4 B5 BC

* timing capacitor, 4 plates of 13.1 um (about 0.35 pF each at typical)
xct_1    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xct_2    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xct_3    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xct_4    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* bit 0, 1 unit
xcb0_1   RAMP B0  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* bit 1, 2 units
xcb1_1   RAMP B1  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb1_2   RAMP B1  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* bit 2, 4 units
xcb2_1   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb2_2   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb2_3   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb2_4   RAMP B2  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* bit 3, 8 units
xcb3_1   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb3_2   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb3_3   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb3_4   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb3_5   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb3_6   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb3_7   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb3_8   RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* bit 4, 16 units
xcb4_1   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_2   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_3   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_4   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_5   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_6   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_7   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_8   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_9   RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_10  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_11  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_12  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_13  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_14  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_15  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb4_16  RAMP B4  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* bit 5, 32 units
xcb5_1   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_2   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_3   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_4   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_5   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_6   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_7   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_8   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_9   RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_10  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_11  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_12  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_13  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_14  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_15  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_16  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_17  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_18  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_19  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_20  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_21  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_22  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_23  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_24  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_25  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_26  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_27  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_28  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_29  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_30  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_31  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcb5_32  RAMP B5  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* coarse capacitor, 59 units
xcc_1    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_2    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_3    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_4    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_5    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_6    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_7    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_8    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_9    RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_10   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_11   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_12   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_13   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_14   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_15   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_16   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_17   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_18   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_19   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_20   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_21   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_22   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_23   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_24   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_25   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_26   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_27   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_28   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_29   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_30   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_31   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_32   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_33   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_34   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_35   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_36   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_37   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_38   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_39   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_40   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_41   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_42   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_43   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_44   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_45   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_46   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_47   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_48   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_49   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_50   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_51   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_52   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_53   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_54   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_55   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_56   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_57   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_58   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcc_59   RAMP BC  sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

.ends core
