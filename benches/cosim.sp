weyro trim search co-simulated with the transistor oscillator
* ---------------------------------------------------------------------------
* cosim.sp                 trim search in d_cosim around weyro
* ---------------------------------------------------------------------------

.include cells/weyro.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* The search takes at most a partial window, two range windows, six bit
* windows and two final windows, 11 x 4 = 44 reference cycles (44 us at
* 1 MHz). START and the window gate each pass a two-flop synchroniser and an
* edge detector, and DONE is one more register, about 7 oscillator cycles or
* 2.8 us at 2.5 MHz, where the slowest code 63 is planned at tt. DONE is
* therefore high by t_start + 47 us. The frequency is measured over 10 whole
* periods in the 4.5 us that follow.

.param t_reset  = 1u
.param t_start  = 4u
.param t_done   = {t_start + 47u}
.param t_settle = 0.5u
.param t_stop   = {t_done + t_settle + 4.5u}

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

vsupply  vdd      0  {vdd}
vbench   vddb     0  {vdd}
vref_src vref_src 0  0.6
rref     vref_src vref 5k

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------

xdut  vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 coarse0 coarse1
+     spread0 spread1 spread2 spread3 spread4 clk weyro
cclk  clk 0 100f
xload clk 0 0 vddb vddb clk_load sky130_fd_sc_hd__inv_4

* ---------------------------------------------------------------------------
* Tester clock and controls
* ---------------------------------------------------------------------------

vref_clk ref_src 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
xref_inv ref_src 0 0 vddb vddb ref_clk sky130_fd_sc_hd__inv_1

vrst_n rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} {vdd})
vstart start 0 pwl(0 0 {t_start} 0 {t_start + 2n} {vdd} {t_start + 1u} {vdd} {t_start + 1.002u} 0)

* ---------------------------------------------------------------------------
* Trim search logic
* ---------------------------------------------------------------------------

* The vector order must match trim_search_cosim: MSB first in each list.
ain   [ref_clk clk rst_n start] [ref_d osc_d rst_n_d start_d] to_logic
adut  [ref_d osc_d rst_n_d start_d]
+     [done_d coarse1_d coarse0_d code5 code4 code3 code2 code1 code0] search
atrim [coarse0_d coarse1_d code0 code1 code2 code3 code4 code5]
+     [drivec0 drivec1 drive0 drive1 drive2 drive3 drive4 drive5] to_pin
adone [done_d] [done_level] to_level

.model search   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search_cosim.vvp"] delay=0.1n
.model to_logic adc_bridge in_low={vdd/2 - 1m} in_high={vdd/2 + 1m} rise_delay=0.1n fall_delay=0.1n
.model to_pin   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* spread code held at its centre (16), as the search holds it
xtsp0 vddb 0 0 vddb vddb spread0 sky130_fd_sc_hd__inv_1
xtsp1 vddb 0 0 vddb vddb spread1 sky130_fd_sc_hd__inv_1
xtsp2 vddb 0 0 vddb vddb spread2 sky130_fd_sc_hd__inv_1
xtsp3 vddb 0 0 vddb vddb spread3 sky130_fd_sc_hd__inv_1
xtsp4 0    0 0 vddb vddb spread4 sky130_fd_sc_hd__inv_1

* two kit inverters give each control pin a real edge
xtrim_a0 drive0 0 0 vddb vddb mid0  sky130_fd_sc_hd__inv_1
xtrim_b0 mid0   0 0 vddb vddb trim0 sky130_fd_sc_hd__inv_1
xtrim_a1 drive1 0 0 vddb vddb mid1  sky130_fd_sc_hd__inv_1
xtrim_b1 mid1   0 0 vddb vddb trim1 sky130_fd_sc_hd__inv_1
xtrim_a2 drive2 0 0 vddb vddb mid2  sky130_fd_sc_hd__inv_1
xtrim_b2 mid2   0 0 vddb vddb trim2 sky130_fd_sc_hd__inv_1
xtrim_a3 drive3 0 0 vddb vddb mid3  sky130_fd_sc_hd__inv_1
xtrim_b3 mid3   0 0 vddb vddb trim3 sky130_fd_sc_hd__inv_1
xtrim_a4 drive4 0 0 vddb vddb mid4  sky130_fd_sc_hd__inv_1
xtrim_b4 mid4   0 0 vddb vddb trim4 sky130_fd_sc_hd__inv_1
xtrim_a5 drive5 0 0 vddb vddb mid5  sky130_fd_sc_hd__inv_1
xtrim_b5 mid5   0 0 vddb vddb trim5 sky130_fd_sc_hd__inv_1
xtrim_ac0 drivec0 0 0 vddb vddb midc0   sky130_fd_sc_hd__inv_1
xtrim_bc0 midc0   0 0 vddb vddb coarse0 sky130_fd_sc_hd__inv_1
xtrim_ac1 drivec1 0 0 vddb vddb midc1   sky130_fd_sc_hd__inv_1
xtrim_bc1 midc1   0 0 vddb vddb coarse1 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Run and measure
* ---------------------------------------------------------------------------

.csparam t_from = {t_done + t_settle}
.csparam t_end  = {t_stop - 10n}

* RAMP below VL and the off plates just below their settled level
.include benches/plates.inc

.tran 1n {t_stop}

.control
set num_threads=1
save clk done_level vdd trim0 trim1 trim2 trim3 trim4 trim5 coarse0 coarse1
run

* DONE must be high over the whole frequency window
meas tran done_low min v(done_level) from=$&t_from to=$&t_end
let done = done_low gt 0.5
print done

meas tran done_time when v(done_level)=0.5 rise=1

meas tran supply find v(vdd) at=$&t_end
let half = supply / 2
meas tran edge_first when v(clk)=$&half rise=1  td=$&t_from
meas tran edge_last  when v(clk)=$&half rise=11 td=$&t_from
let freq_error_pct = 100 * (10 / (edge_last - edge_first) / 4e6 - 1)
print freq_error_pct

meas tran level0 find v(trim0)  at=$&t_end
meas tran level1 find v(trim1)  at=$&t_end
meas tran level2 find v(trim2)  at=$&t_end
meas tran level3 find v(trim3)  at=$&t_end
meas tran level4 find v(trim4)  at=$&t_end
meas tran level5 find v(trim5)  at=$&t_end
meas tran level_c0 find v(coarse0) at=$&t_end
meas tran level_c1 find v(coarse1) at=$&t_end
let code = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half) + 8 * (level3 gt half) + 16 * (level4 gt half) + 32 * (level5 gt half)

* range index from the thermometer pins, -1 for COARSE 10
let pin0 = level_c0 gt half
let pin1 = level_c1 gt half
let thermometer = 1 - pin1 * (1 - pin0)
let coarse = thermometer * (pin0 + pin1) - (1 - thermometer)
print code
print coarse
.endc

.end
