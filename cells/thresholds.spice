* ---------------------------------------------------------------------------
* thresholds.spice         low and high ramp thresholds
* ---------------------------------------------------------------------------
.subckt thresholds VDD VSS PB VL VH

* mirror legs, one 10/10 unit each
* dV is the difference of the two legs, which multiplies their mismatch by
* about 2.2, so each copy is 100 um2 for a current sigma near 0.35%.
xleg_l  VL   PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xleg_h  VH   PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58

* hold capacitors against the comparators' gate kick
* Each input pair pushes a few fC into its threshold at every trip. About
* 2.5 pF on VL and 1.3 pF on VH keep that near 1 mV, and settle in 0.2 us.
xch_l1  VL   VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xch_l2  VL   VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xch_h   VH   VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ---------------------------------------------------------------------------
* low leg, generic-rich
* ---------------------------------------------------------------------------
* About 96% of RL is res_generic_po, so VL carries +0.87e-3/K at 27 C. The
* generic strip is long (4.4 mm at 2 um) because its sheet is only 49 ohm/sq.
xrl_g   VL   L1   sky130_fd_pr__res_generic_po w=2    l=4352
xrl_h   L1   VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=15

* ---------------------------------------------------------------------------
* high leg, res_high_po
* ---------------------------------------------------------------------------
* The frequency's coefficient is -(VH*aH - VL*aL)/dV, so with the bodies'
* coefficients alone it leans on VL/VH. VL near 0.60 V and VH near 1.04 V
* (a ratio of 0.58) leave the legs a small positive tilt against the bodies'
* curvature with 11% of RH in heads. The kit models the heads with no
* coefficient and its commented model raises them at both ends, so each point
* of head share moves f by about 0.16% at -40 C between the two, and a larger
* share would leave the drift resting on that term.
* 96 segments of 7.43 um: RH = 191.9 kohm, RH - RL = 80.3 kohm, dV = 0.43 V.
xrh_g   VH   H001 sky130_fd_pr__res_generic_po w=2    l=40
xrh001  H001 H002 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh002  H002 H003 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh003  H003 H004 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh004  H004 H005 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh005  H005 H006 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh006  H006 H007 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh007  H007 H008 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh008  H008 H009 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh009  H009 H010 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh010  H010 H011 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh011  H011 H012 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh012  H012 H013 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh013  H013 H014 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh014  H014 H015 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh015  H015 H016 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh016  H016 H017 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh017  H017 H018 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh018  H018 H019 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh019  H019 H020 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh020  H020 H021 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh021  H021 H022 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh022  H022 H023 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh023  H023 H024 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh024  H024 H025 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh025  H025 H026 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh026  H026 H027 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh027  H027 H028 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh028  H028 H029 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh029  H029 H030 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh030  H030 H031 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh031  H031 H032 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh032  H032 H033 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh033  H033 H034 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh034  H034 H035 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh035  H035 H036 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh036  H036 H037 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh037  H037 H038 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh038  H038 H039 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh039  H039 H040 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh040  H040 H041 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh041  H041 H042 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh042  H042 H043 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh043  H043 H044 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh044  H044 H045 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh045  H045 H046 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh046  H046 H047 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh047  H047 H048 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh048  H048 H049 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh049  H049 H050 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh050  H050 H051 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh051  H051 H052 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh052  H052 H053 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh053  H053 H054 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh054  H054 H055 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh055  H055 H056 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh056  H056 H057 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh057  H057 H058 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh058  H058 H059 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh059  H059 H060 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh060  H060 H061 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh061  H061 H062 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh062  H062 H063 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh063  H063 H064 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh064  H064 H065 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh065  H065 H066 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh066  H066 H067 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh067  H067 H068 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh068  H068 H069 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh069  H069 H070 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh070  H070 H071 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh071  H071 H072 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh072  H072 H073 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh073  H073 H074 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh074  H074 H075 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh075  H075 H076 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh076  H076 H077 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh077  H077 H078 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh078  H078 H079 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh079  H079 H080 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh080  H080 H081 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh081  H081 H082 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh082  H082 H083 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh083  H083 H084 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh084  H084 H085 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh085  H085 H086 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh086  H086 H087 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh087  H087 H088 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh088  H088 H089 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh089  H089 H090 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh090  H090 H091 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh091  H091 H092 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh092  H092 H093 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh093  H093 H094 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh094  H094 H095 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh095  H095 H096 VSS sky130_fd_pr__res_high_po w=1.41 l=7.43
xrh096  H096 VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=7.43

* estimated wire loads
* The segmented leg has about 1.5 mm of routing between segments, hence the
* larger load on VH.
cw_vl   VL   VSS 5f
cw_vh   VH   VSS 20f
.ends thresholds
