* ---------------------------------------------------------------------------
* model_bank.inc           core and switches on the oscillator's swing
* ---------------------------------------------------------------------------
* The deck supplies {vdd}, the source vramp that moves RAMP, and a control
* section that sets the pin sources vtin0 to vtin5, vtinc0 and vtinc1 for
* each code (a low input sets the pin), and the spread pin sources vtsp0 to
* vtsp4, which rest at the centre code 16.

vbench  vddb 0 {vdd}

* the bias, for the switches' off-gate level
vref    vref_src 0 0.6
rref    vref_src vref 5k
xbias   vddb 0 vref pb fg fg vtoi

* trim and range pins through kit inverters
vtin0   tin0  0 0
vtin1   tin1  0 0
vtin2   tin2  0 0
vtin3   tin3  0 0
vtin4   tin4  0 0
vtin5   tin5  0 0
vtinc0  tinc0 0 0
vtinc1  tinc1 0 0
xtin0   tin0  0 0 vddb vddb trim0   sky130_fd_sc_hd__inv_1
xtin1   tin1  0 0 vddb vddb trim1   sky130_fd_sc_hd__inv_1
xtin2   tin2  0 0 vddb vddb trim2   sky130_fd_sc_hd__inv_1
xtin3   tin3  0 0 vddb vddb trim3   sky130_fd_sc_hd__inv_1
xtin4   tin4  0 0 vddb vddb trim4   sky130_fd_sc_hd__inv_1
xtin5   tin5  0 0 vddb vddb trim5   sky130_fd_sc_hd__inv_1
xtinc0  tinc0 0 0 vddb vddb coarse0 sky130_fd_sc_hd__inv_1
xtinc1  tinc1 0 0 vddb vddb coarse1 sky130_fd_sc_hd__inv_1

* spread pins, centre code
vtsp0   tsp0  0 {vdd}
vtsp1   tsp1  0 {vdd}
vtsp2   tsp2  0 {vdd}
vtsp3   tsp3  0 {vdd}
vtsp4   tsp4  0 0
xtsp0   tsp0  0 0 vddb vddb spread0 sky130_fd_sc_hd__inv_1
xtsp1   tsp1  0 0 vddb vddb spread1 sky130_fd_sc_hd__inv_1
xtsp2   tsp2  0 0 vddb vddb spread2 sky130_fd_sc_hd__inv_1
xtsp3   tsp3  0 0 vddb vddb spread3 sky130_fd_sc_hd__inv_1
xtsp4   tsp4  0 0 vddb vddb spread4 sky130_fd_sc_hd__inv_1

xcore   ramp 0 b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 core
xsw     vddb 0 pb trim0 trim1 trim2 trim3 trim4 trim5 coarse0 coarse1
+       spread0 spread1 spread2 spread3 spread4
+       b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 switches
