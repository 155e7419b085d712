* ---------------------------------------------------------------------------
* weyro.spice              top cell, wiring only
* ---------------------------------------------------------------------------
.subckt weyro VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 COARSE0 COARSE1
+ SPREAD0 SPREAD1 SPREAD2 SPREAD3 SPREAD4 CLK

xbias    VDD VSS VREF PB FG FG           vtoi
xlevels  VDD VSS PB VL VH                thresholds
xramp    VDD VSS PB UP RAMP              ramp
xlow     VDD VSS PB RAMP VL LOWN         cmp_low
xhigh    VDD VSS PB RAMP VH HIGHN        cmp_high
xstate   VDD VSS LOWN HIGHN UP DN        latch
xdrive   VDD VSS DN CLK                  clkbuf
xcap     RAMP VSS B0 B1 B2 B3 B4 B5 BC0 BC1 S0 S1 S2 S3 S4 core
xtrim    VDD VSS PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 COARSE0 COARSE1
+        SPREAD0 SPREAD1 SPREAD2 SPREAD3 SPREAD4
+        B0 B1 B2 B3 B4 B5 BC0 BC1 S0 S1 S2 S3 S4 switches

* estimated wire loads between blocks
cw_pb    PB    VDD 10f
cw_vl    VL    VSS 5f
cw_vh    VH    VSS 5f
cw_ramp  RAMP  VSS 10f
cw_lown  LOWN  VSS 3f
cw_highn HIGHN VSS 3f
.ends weyro
