* ---------------------------------------------------------------------------
* model_bank.inc           core and switches on the oscillator's swing
* ---------------------------------------------------------------------------
* The deck supplies {vdd}, the source vramp that moves RAMP, and a control
* section that sets the pin sources vtin0 to vtin5, vtinc0 and vtinc1 for
* each code (a low input sets the pin).

vbench  vddb 0 {vdd}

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

xcore   ramp 0 b0 b1 b2 b3 b4 b5 bc0 bc1 core
xsw     0 trim0 trim1 trim2 trim3 trim4 trim5 coarse0 coarse1
+       b0 b1 b2 b3 b4 b5 bc0 bc1 switches
