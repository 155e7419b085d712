* ---------------------------------------------------------------------------
* model_blocks.inc         bias, thresholds and comparators for the model
* ---------------------------------------------------------------------------
* The deck supplies {vdd}, the cells and the top cell's wire loads, and
* drives the ramp cell's UP and RAMP nodes itself.

vsupply vdd      0 {vdd}
vbench  vddb     0 {vdd}
vref    vref_src 0 0.6
rref    vref_src vref 5k

* bias and thresholds
xbias   vdd 0 vref pb fg fg vtoi
xlevels vdd 0 pb vl vh thresholds

* comparators on RAMP, latch, clock buffer and converter load
xlow    vdd 0 pb ramp vl lown  cmp_low
xhigh   vdd 0 pb ramp vh highn cmp_high
xstate  vdd 0 lown highn up dn latch
xdrive  vdd 0 dn clk clkbuf
cclk    clk 0 100f
xload   clk 0 0 vddb vddb clk_load sky130_fd_sc_hd__inv_4
