* ---------------------------------------------------------------------------
* harness.inc              sources and loads around the whole circuit
* ---------------------------------------------------------------------------
* The deck supplies vsupply (VDD of the macro), vbench (VDDB of the bench
* cells), .param code and .param coarse, the range from 0 (fastest) to 2.

* trim code to bits
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

* trim pins through kit inverters
etin0 tin0 0 vddb 0 {1 - bit0}
etin1 tin1 0 vddb 0 {1 - bit1}
etin2 tin2 0 vddb 0 {1 - bit2}
etin3 tin3 0 vddb 0 {1 - bit3}
etin4 tin4 0 vddb 0 {1 - bit4}
etin5 tin5 0 vddb 0 {1 - bit5}
xtin0 tin0 0 0 vddb vddb trim0 sky130_fd_sc_hd__inv_1
xtin1 tin1 0 0 vddb vddb trim1 sky130_fd_sc_hd__inv_1
xtin2 tin2 0 0 vddb vddb trim2 sky130_fd_sc_hd__inv_1
xtin3 tin3 0 0 vddb vddb trim3 sky130_fd_sc_hd__inv_1
xtin4 tin4 0 0 vddb vddb trim4 sky130_fd_sc_hd__inv_1
xtin5 tin5 0 0 vddb vddb trim5 sky130_fd_sc_hd__inv_1

* range to its thermometer pins, through kit inverters
.param coarse0 = {min(coarse, 1)}
.param coarse1 = {floor(coarse/2)}
etinc0 tinc0 0 vddb 0 {1 - coarse0}
etinc1 tinc1 0 vddb 0 {1 - coarse1}
xtinc0 tinc0 0 0 vddb vddb coarse0 sky130_fd_sc_hd__inv_1
xtinc1 tinc1 0 0 vddb vddb coarse1 sky130_fd_sc_hd__inv_1

* spread code at its centre (16), mode off, through kit inverters
xtsp0 vddb 0 0 vddb vddb spread0 sky130_fd_sc_hd__inv_1
xtsp1 vddb 0 0 vddb vddb spread1 sky130_fd_sc_hd__inv_1
xtsp2 vddb 0 0 vddb vddb spread2 sky130_fd_sc_hd__inv_1
xtsp3 vddb 0 0 vddb vddb spread3 sky130_fd_sc_hd__inv_1
xtsp4 0    0 0 vddb vddb spread4 sky130_fd_sc_hd__inv_1

* reference through its source impedance
vref  vref_src 0 0.6
rref  vref_src vref 5k

* macro
xdut  vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 coarse0 coarse1
+     spread0 spread1 spread2 spread3 spread4 clk weyro

* converter load on CLK
cclk  clk 0 100f
xload clk 0 0 vddb vddb clk_load sky130_fd_sc_hd__inv_4
