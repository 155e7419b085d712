* ---------------------------------------------------------------------------
* spread.inc               spread modulator in d_cosim around weyro
* ---------------------------------------------------------------------------
* The deck supplies vsupply, vbench, .param code, coarse and t_off, the
* d_cosim model line of modulator (build/rtl/spread_cosim.vvp), and the
* control block.

* trim code to bits
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param coarse0 = {min(coarse, 1)}
.param coarse1 = {floor(coarse/2)}

* static trim and range pins through kit inverters
etin0  tin0  0 vddb 0 {1 - bit0}
etin1  tin1  0 vddb 0 {1 - bit1}
etin2  tin2  0 vddb 0 {1 - bit2}
etin3  tin3  0 vddb 0 {1 - bit3}
etin4  tin4  0 vddb 0 {1 - bit4}
etin5  tin5  0 vddb 0 {1 - bit5}
etinc0 tinc0 0 vddb 0 {1 - coarse0}
etinc1 tinc1 0 vddb 0 {1 - coarse1}
xtin0  tin0  0 0 vddb vddb trim0   sky130_fd_sc_hd__inv_1
xtin1  tin1  0 0 vddb vddb trim1   sky130_fd_sc_hd__inv_1
xtin2  tin2  0 0 vddb vddb trim2   sky130_fd_sc_hd__inv_1
xtin3  tin3  0 0 vddb vddb trim3   sky130_fd_sc_hd__inv_1
xtin4  tin4  0 0 vddb vddb trim4   sky130_fd_sc_hd__inv_1
xtin5  tin5  0 0 vddb vddb trim5   sky130_fd_sc_hd__inv_1
xtinc0 tinc0 0 0 vddb vddb coarse0 sky130_fd_sc_hd__inv_1
xtinc1 tinc1 0 0 vddb vddb coarse1 sky130_fd_sc_hd__inv_1

* reference through its source impedance
vref_src vref_src 0 0.6
rref     vref_src vref 5k

* macro and the converter load
xdut  vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 coarse0 coarse1
+     spread0 spread1 spread2 spread3 spread4 clk weyro
cclk  clk 0 100f
xload clk 0 0 vddb vddb clk_load sky130_fd_sc_hd__inv_4

* Triangular (01) from reset, then off (00) from t_off, which the modulator
* takes at the end of the sweep then running.
vrst_n rst_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 2n} 0)

* modulator
* The vector order must match spread_cosim: MSB first in each list. The
* bridge's two thresholds are equal, because an input between them reaches
* the Verilog as an unknown, and a rise through 0, X and 1 would step the
* modulator twice.
ain    [clk rst_n mode1 mode0 coarse1 coarse0 trim5 trim4]
+      [osc_d rst_n_d mode1_d mode0_d coarse1_d coarse0_d trim5_d trim4_d] to_logic
amod   [osc_d rst_n_d mode1_d mode0_d coarse1_d coarse0_d trim5_d trim4_d]
+      [spread4_d spread3_d spread2_d spread1_d spread0_d] modulator
apins  [spread0_d spread1_d spread2_d spread3_d spread4_d]
+      [drive0 drive1 drive2 drive3 drive4] to_pin

.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_pin    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* two kit inverters give each spread pin a real edge
xsp_a0 drive0 0 0 vddb vddb mid0    sky130_fd_sc_hd__inv_1
xsp_b0 mid0   0 0 vddb vddb spread0 sky130_fd_sc_hd__inv_1
xsp_a1 drive1 0 0 vddb vddb mid1    sky130_fd_sc_hd__inv_1
xsp_b1 mid1   0 0 vddb vddb spread1 sky130_fd_sc_hd__inv_1
xsp_a2 drive2 0 0 vddb vddb mid2    sky130_fd_sc_hd__inv_1
xsp_b2 mid2   0 0 vddb vddb spread2 sky130_fd_sc_hd__inv_1
xsp_a3 drive3 0 0 vddb vddb mid3    sky130_fd_sc_hd__inv_1
xsp_b3 mid3   0 0 vddb vddb spread3 sky130_fd_sc_hd__inv_1
xsp_a4 drive4 0 0 vddb vddb mid4    sky130_fd_sc_hd__inv_1
xsp_b4 mid4   0 0 vddb vddb spread4 sky130_fd_sc_hd__inv_1
