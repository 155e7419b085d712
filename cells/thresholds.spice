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
* About 94% of RL is res_generic_po, so VL carries +0.87e-3/K at 27 C. The
* generic strip is long (3 mm at 2 um) because its sheet is only 48 ohm/sq.
xrl_g   VL   L1   sky130_fd_pr__res_generic_po w=2    l=3000
xrl_h   L1   VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=15

* ---------------------------------------------------------------------------
* high leg, head-rich res_high_po
* ---------------------------------------------------------------------------
* RH is cut into 220 segments of 1.9 um so that 48.6 kohm of its 158.4 kohm
* (31%) is head resistance, which has no temperature coefficient. That brings
* VH to about +0.36e-3/K, low enough to cancel both VL (+0.87e-3/K) and the
* drift of the leg currents against the ramp copy, which run at different Vsd.
* With 221 ohm heads at 1.41 um, RH - RL = 80.3 kohm, so dV = 0.40 V at 5 uA.
xrh_g   VH   H001 sky130_fd_pr__res_generic_po w=2    l=40
xrh001  H001 H002 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh002  H002 H003 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh003  H003 H004 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh004  H004 H005 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh005  H005 H006 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh006  H006 H007 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh007  H007 H008 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh008  H008 H009 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh009  H009 H010 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh010  H010 H011 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh011  H011 H012 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh012  H012 H013 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh013  H013 H014 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh014  H014 H015 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh015  H015 H016 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh016  H016 H017 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh017  H017 H018 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh018  H018 H019 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh019  H019 H020 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh020  H020 H021 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh021  H021 H022 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh022  H022 H023 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh023  H023 H024 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh024  H024 H025 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh025  H025 H026 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh026  H026 H027 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh027  H027 H028 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh028  H028 H029 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh029  H029 H030 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh030  H030 H031 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh031  H031 H032 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh032  H032 H033 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh033  H033 H034 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh034  H034 H035 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh035  H035 H036 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh036  H036 H037 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh037  H037 H038 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh038  H038 H039 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh039  H039 H040 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh040  H040 H041 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh041  H041 H042 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh042  H042 H043 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh043  H043 H044 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh044  H044 H045 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh045  H045 H046 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh046  H046 H047 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh047  H047 H048 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh048  H048 H049 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh049  H049 H050 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh050  H050 H051 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh051  H051 H052 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh052  H052 H053 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh053  H053 H054 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh054  H054 H055 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh055  H055 H056 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh056  H056 H057 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh057  H057 H058 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh058  H058 H059 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh059  H059 H060 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh060  H060 H061 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh061  H061 H062 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh062  H062 H063 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh063  H063 H064 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh064  H064 H065 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh065  H065 H066 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh066  H066 H067 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh067  H067 H068 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh068  H068 H069 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh069  H069 H070 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh070  H070 H071 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh071  H071 H072 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh072  H072 H073 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh073  H073 H074 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh074  H074 H075 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh075  H075 H076 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh076  H076 H077 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh077  H077 H078 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh078  H078 H079 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh079  H079 H080 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh080  H080 H081 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh081  H081 H082 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh082  H082 H083 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh083  H083 H084 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh084  H084 H085 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh085  H085 H086 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh086  H086 H087 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh087  H087 H088 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh088  H088 H089 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh089  H089 H090 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh090  H090 H091 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh091  H091 H092 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh092  H092 H093 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh093  H093 H094 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh094  H094 H095 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh095  H095 H096 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh096  H096 H097 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh097  H097 H098 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh098  H098 H099 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh099  H099 H100 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh100  H100 H101 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh101  H101 H102 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh102  H102 H103 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh103  H103 H104 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh104  H104 H105 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh105  H105 H106 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh106  H106 H107 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh107  H107 H108 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh108  H108 H109 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh109  H109 H110 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh110  H110 H111 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh111  H111 H112 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh112  H112 H113 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh113  H113 H114 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh114  H114 H115 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh115  H115 H116 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh116  H116 H117 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh117  H117 H118 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh118  H118 H119 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh119  H119 H120 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh120  H120 H121 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh121  H121 H122 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh122  H122 H123 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh123  H123 H124 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh124  H124 H125 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh125  H125 H126 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh126  H126 H127 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh127  H127 H128 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh128  H128 H129 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh129  H129 H130 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh130  H130 H131 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh131  H131 H132 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh132  H132 H133 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh133  H133 H134 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh134  H134 H135 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh135  H135 H136 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh136  H136 H137 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh137  H137 H138 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh138  H138 H139 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh139  H139 H140 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh140  H140 H141 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh141  H141 H142 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh142  H142 H143 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh143  H143 H144 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh144  H144 H145 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh145  H145 H146 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh146  H146 H147 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh147  H147 H148 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh148  H148 H149 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh149  H149 H150 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh150  H150 H151 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh151  H151 H152 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh152  H152 H153 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh153  H153 H154 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh154  H154 H155 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh155  H155 H156 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh156  H156 H157 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh157  H157 H158 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh158  H158 H159 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh159  H159 H160 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh160  H160 H161 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh161  H161 H162 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh162  H162 H163 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh163  H163 H164 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh164  H164 H165 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh165  H165 H166 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh166  H166 H167 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh167  H167 H168 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh168  H168 H169 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh169  H169 H170 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh170  H170 H171 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh171  H171 H172 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh172  H172 H173 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh173  H173 H174 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh174  H174 H175 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh175  H175 H176 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh176  H176 H177 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh177  H177 H178 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh178  H178 H179 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh179  H179 H180 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh180  H180 H181 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh181  H181 H182 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh182  H182 H183 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh183  H183 H184 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh184  H184 H185 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh185  H185 H186 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh186  H186 H187 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh187  H187 H188 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh188  H188 H189 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh189  H189 H190 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh190  H190 H191 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh191  H191 H192 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh192  H192 H193 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh193  H193 H194 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh194  H194 H195 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh195  H195 H196 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh196  H196 H197 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh197  H197 H198 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh198  H198 H199 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh199  H199 H200 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh200  H200 H201 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh201  H201 H202 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh202  H202 H203 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh203  H203 H204 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh204  H204 H205 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh205  H205 H206 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh206  H206 H207 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh207  H207 H208 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh208  H208 H209 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh209  H209 H210 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh210  H210 H211 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh211  H211 H212 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh212  H212 H213 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh213  H213 H214 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh214  H214 H215 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh215  H215 H216 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh216  H216 H217 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh217  H217 H218 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh218  H218 H219 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh219  H219 H220 VSS sky130_fd_pr__res_high_po w=1.41 l=1.9
xrh220  H220 VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=1.9

* estimated wire loads
* The segmented leg has about 2 mm of routing between segments, hence the
* larger load on VH.
cw_vl   VL   VSS 5f
cw_vh   VH   VSS 20f
.ends thresholds
