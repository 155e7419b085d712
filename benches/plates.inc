* ---------------------------------------------------------------------------
* plates.inc               start of RAMP and of the off units' floating plates
* ---------------------------------------------------------------------------
* The operating point holds RAMP at 0.45 V, below VL at every corner (0.58
* to 0.64 V): left free it can settle on the balanced point of cmp_low with
* the latch half way, where a noiseless transient may stay. Every bottom
* plate starts 0.25 V below VSS, so that an off plate lies 90 to 140 mV
* below VSS at the first bottom of the ramp, a little under the level at
* which its switch's channel holds it (about 80 mV below VSS), from where it
* settles within about 3 us. From the operating point alone it would start
* about 0.1 V above VSS and settle from above in about 10 us. A plate whose
* switch is on is pulled to VSS at once.
.ic v(xdut.ramp)=0.45
.ic v(xdut.b0)=-0.25 v(xdut.b1)=-0.25 v(xdut.b2)=-0.25 v(xdut.b3)=-0.25
+   v(xdut.b4)=-0.25 v(xdut.b5)=-0.25 v(xdut.bc0)=-0.25 v(xdut.bc1)=-0.25
+   v(xdut.s0)=-0.25 v(xdut.s1)=-0.25 v(xdut.s2)=-0.25 v(xdut.s3)=-0.25
+   v(xdut.s4)=-0.25
