* excerpt of the kit's continuous/models_resistors.spice, res_high_po as shipped
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1

* parameter values:
+ 
.param  rbody_dw = {-0.001+sw_polycd*2e6}
+ rhead_ps = 345.8312
+ num_con_row = {max(floor(0.5+(w-0.33)/0.36),1)}
* resistance. The max() for exception due to exception spacing when w<0.69
+ weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}
+ leff = {l+0.247}

rhead r0 rb rhead_model w = {weff+0.1558} l = 1
rbody rb r1 rbody_model w = {weff} l = {leff}

xc0 r0 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5

.model rhead_model r 
+ rsh = {rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}

.model rbody_model r 
+ rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30

*   Voltage coefficient models to be verified in the future
*   model rhead_model r2 sw_et=no isnoisy=no
*        + rsh = rhead_ps * sw_poly_head_res * (1+rend_match)
*        + p2  = -80.87e-3 / cosh(6.34e-3* weff*weff ) * (1-exp(-1.554 / leff))
*        + q2  = 10.13 / cosh(0.0898*weff*weff)
*        + tc1=-4.3e-4    tc2=12e-6   tnom=30

*   model rbody_model r2 sw_et=no isnoisy=no
*        + rsh= sw_sky130_fd_pr__res_high_po_rs  * (1 + res_match)
*        + p2 = (w > 0.6)? 130.8e3*(1-exp(-1.818e-3*leff/weff))-867.4/weff+2236*weff/leff : 300*(1-exp(-0.1124*leff/weff))+304.8*weff/leff
*        + q2 = (w > 0.6)? 6.11*(1-exp(-852.8e-6*leff/weff))+1.375e-3*weff : 0.5*0.3155 *(1-exp(-0.05518*leff/weff))+1.19E-05*weff
*        + p3 = (w > 0.6)?  380.3 * weff / leff : 0
*        + q3 = (w > 0.6)? 42.62e-3 * weff / leff : 0


.ends sky130_fd_pr__res_high_po
