* ---------------------------------------------------------------------------
* model_dc.inc             thresholds, ramp currents and switch resistance
* ---------------------------------------------------------------------------
* Prints "model_dc: NAME = VALUE" lines and writes the ramp currents against
* the RAMP voltage.

vsupply vdd      0 {vdd}
vbench  vddb     0 {vdd}
vref    vref_src 0 0.6
rref    vref_src vref 5k

* bias and thresholds
* The comparators, latch and clock buffer of the other block runs are left
* out. At DC they only load RAMP, VL, VH and PB with gates, and with them in
* the deck nearly every point of the sweeps falls back to gmin stepping,
* which takes 27 s instead of 1 s at tt.
xbias   vdd 0 vref pb fg fg vtoi
xlevels vdd 0 pb vl vh thresholds

* ramp cell steered from a kit inverter, its output held by a source
vsteer  steer_in 0 0
xsteer  steer_in 0 0 vddb vddb steer sky130_fd_sc_hd__inv_1
xramp   vdd 0 pb steer ramp ramp
vramp   ramp 0 dc 0.55

* every switch on, 1 uA into each bottom plate
von     on_in 0 {vdd}
xon     on_in 0 0 vddb vddb on_n sky130_fd_sc_hd__inv_1
xonb    on_n  0 0 vddb vddb on   sky130_fd_sc_hd__inv_1
xsw     vdd 0 pb on on on on on on on on on on on on on
+       b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 switches
ib0     0 b0 1u
ib1     0 b1 1u
ib2     0 b2 1u
ib3     0 b3 1u
ib4     0 b4 1u
ib5     0 b5 1u
ibc0    0 bc0 1u
ibc1    0 bc1 1u
is0     0 s0 1u
is1     0 s1 1u
is2     0 s2 1u
is3     0 s3 1u
is4     0 s4 1u

.control
set num_threads=1

* thresholds and switch drops, charging
op
let supply_value = v(vddb)
set supply = "$&supply_value"
foreach node vl vh b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4
  let value = v($node)
  echo "model_dc: v_$node = $&value"
end

* ramp cell current against RAMP, charging then discharging
* The sweep runs to 1.3 V, past VH, which reaches 1.09 V at fs and 125 C.
dc vramp 0.2 1.3 0.005
wrdata charge.txt i(vramp)

alter vsteer dc = $supply
dc vramp 0.2 1.3 0.005
wrdata discharge.txt i(vramp)
.endc
