bank: capacitance at RAMP over the trim codes of the three ranges and the spread codes
* ---------------------------------------------------------------------------
* bank.sp                  core capacitance at every code of each range
* ---------------------------------------------------------------------------
.include cells/switches.spice
.include cells/vtoi.spice

vbench vddb 0 {vdd}

* the bias, for the switches' off-gate level
vref   vref_src 0 0.6
rref   vref_src vref 5k
xbias  vddb 0 vref pb fg fg vtoi

* trim and range pins through kit inverters, inputs set by the sweep
vtin0  tin0 0 0
vtin1  tin1 0 0
vtin2  tin2 0 0
vtin3  tin3 0 0
vtin4  tin4 0 0
vtin5  tin5 0 0
vtinc0 tinc0 0 0
vtinc1 tinc1 0 0
xtin0  tin0 0 0 vddb vddb trim0 sky130_fd_sc_hd__inv_1
xtin1  tin1 0 0 vddb vddb trim1 sky130_fd_sc_hd__inv_1
xtin2  tin2 0 0 vddb vddb trim2 sky130_fd_sc_hd__inv_1
xtin3  tin3 0 0 vddb vddb trim3 sky130_fd_sc_hd__inv_1
xtin4  tin4 0 0 vddb vddb trim4 sky130_fd_sc_hd__inv_1
xtin5  tin5 0 0 vddb vddb trim5 sky130_fd_sc_hd__inv_1
xtinc0 tinc0 0 0 vddb vddb coarse0 sky130_fd_sc_hd__inv_1
xtinc1 tinc1 0 0 vddb vddb coarse1 sky130_fd_sc_hd__inv_1

* spread pins, at the centre code 16 unless the sweep sets them
vtsp0  tsp0 0 {vdd}
vtsp1  tsp1 0 {vdd}
vtsp2  tsp2 0 {vdd}
vtsp3  tsp3 0 {vdd}
vtsp4  tsp4 0 0
xtsp0  tsp0 0 0 vddb vddb spread0 sky130_fd_sc_hd__inv_1
xtsp1  tsp1 0 0 vddb vddb spread1 sky130_fd_sc_hd__inv_1
xtsp2  tsp2 0 0 vddb vddb spread2 sky130_fd_sc_hd__inv_1
xtsp3  tsp3 0 0 vddb vddb spread3 sky130_fd_sc_hd__inv_1
xtsp4  tsp4 0 0 vddb vddb spread4 sky130_fd_sc_hd__inv_1

* core and its switches on a ramp over the oscillator's swing
* Capacitance is the charge of the second rise from 0.60 to 1.05 V, which
* holds VL and VH at every corner, over its 0.45 V, at about the oscillator's
* 3.5 V/us. An off switch's channel holds its plate's level (cells/
* switches.spice); an AC run at a held RAMP would keep every off plate at VSS
* with no drain-source voltage, where that channel conducts most, which the
* swinging plate meets only at the bottom of the ramp. The ramp turns 50 mV
* beyond the window, as the oscillator's ramp turns about 30 mV beyond its
* thresholds, and the plates start at the level that the channels settle
* them at, 80 mV below VSS at the bottom.
.param v_bottom = 0.55
.param v_top    = 1.10
.param v_from   = 0.60
.param v_to     = 1.05
.param t_half   = {(v_top - v_bottom) / 3.5e6}
.param t_hold   = 20n
.param t_from   = {t_hold + 2 * t_half + (v_from - v_bottom) / 3.5e6}
.param t_to     = {t_hold + 2 * t_half + (v_to - v_bottom) / 3.5e6}
.param t_stop   = {t_hold + 3 * t_half}
.csparam t_from = {t_from}
.csparam t_to   = {t_to}
.csparam t_stop = {t_stop}
.csparam v_from = {v_from}
.csparam v_to   = {v_to}
.ic v(b0)=-0.08 v(b1)=-0.08 v(b2)=-0.08 v(b3)=-0.08 v(b4)=-0.08 v(b5)=-0.08
+   v(bc0)=-0.08 v(bc1)=-0.08 v(s0)=-0.08 v(s1)=-0.08 v(s2)=-0.08 v(s3)=-0.08
+   v(s4)=-0.08
xcore  ramp 0 b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 core
xsw    vddb 0 pb trim0 trim1 trim2 trim3 trim4 trim5 coarse0 coarse1
+      spread0 spread1 spread2 spread3 spread4
+      b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 switches
vramp  ramp 0 pwl(0 {v_bottom} {t_hold} {v_bottom} {t_hold + t_half} {v_top}
+      {t_hold + 2 * t_half} {v_bottom} {t_stop} {v_top})

* timing capacitor alone: a second core with every bottom plate on its RAMP,
* so the bank units carry no charge and only the plates and the wiring to
* VSS remain
xtiming timing 0 timing timing timing timing timing timing timing timing
+       timing timing timing timing timing core
vtiming timing 0 pwl(0 {v_bottom} {t_hold} {v_bottom} {t_hold + t_half} {v_top}
+       {t_hold + 2 * t_half} {v_bottom} {t_stop} {v_top})

.include benches/bank_sweep.inc
.end
