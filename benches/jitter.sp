jitter: period jitter estimate from .noise at the trip points (no periodic noise analysis)
* ---------------------------------------------------------------------------
* jitter.sp                noise spectra for the period jitter estimate
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the period jitter is an estimate from .noise. This deck holds
* the blocks still at their trip points and writes the spectra, transfers and
* operating point, and tools/jitter.py turns them into the estimate.

* This ngspice stops .noise with an error under KLU, which a start-up file or
* option can select, so the deck asks for the sparse solver and the post
* script checks the log for it.
.options sparse

* bias and thresholds as in the macro
vsupply vdd      0 {vdd}
vref    vref_src 0 0.6
rref    vref_src vref 5k
xbias   vdd 0 vref pb fg fg vtoi
xlevels vdd 0 pb vl vh thresholds

* wire loads of the top cell
cw_pb   pb   vdd 10f
cw_vl   vl   0   5f
cw_vh   vh   0   5f
cw_ramp ramp 0   10f

* PB hold
* gpb is a noiseless conductance from PB to pbref, open until the control
* block sets it to 1 S. Held, PB carries no noise, which leaves each block its
* own, and pbref then drives PB for the transfers to VL, VH and the ramp.
vpbref  pbref 0 0.85 ac 0
gpb     pb pbref pb pbref 0

* ---------------------------------------------------------------------------
* ramp held at mid swing
* ---------------------------------------------------------------------------
* vhold shorts RAMP, so the ramp cell's output noise current flows through it,
* and hsense turns that current into a voltage without noise of its own
* (1 V per A). 0.80 V lies inside the swing at every corner. vup selects
* charge (vdd) or discharge (0).
vup     up   0 {vdd}
xramp   vdd 0 pb up ramp ramp
vhold   ramp 0 0.80 ac 1
hsense  isense 0 vhold 1

* timing capacitor and trim switches, all pins on one source
* 0 V gives code 0 of range 0, vdd gives code 63 of range 2 (both coarse
* switches on).
* The spread code rests at its centre, bit 4 on.
vtrims  trims 0 0
xcap    ramp 0 b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 core
xtrim   vdd 0 pb trims trims trims trims trims trims trims trims 0 0 0 0 vdd
+       b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 switches

* comparators of the macro, idle, as loads on RAMP, VL, VH and PB
xlow    vdd 0 pb ramp vl lown  cmp_low
xhigh   vdd 0 pb ramp vh highn cmp_high

* ---------------------------------------------------------------------------
* comparators at their trip points
* ---------------------------------------------------------------------------
* A second pair sees noiseless thresholds (set to the static VL and VH by the
* control block), so only its own noise reaches D2. Each first stage trips
* where D2 equals D1, and a slow servo (about 3 Hz, far below the band) holds
* it there through eofs. vinl and vinh are the noise inputs. The input source
* does not change an output spectrum, so vinl also serves the other runs.
vtl     vl_t  0 0.35
vinl    rl_in vl_t 0 ac 1
eofl    rl_t  rl_in servo_l 0 1
xlow_t  vdd 0 pb rl_t vl_t lown_t cmp_low
gsl     0 servo_l xlow_t.d2 xlow_t.d1 1
gll     servo_l 0 servo_l 0 1m
csl     servo_l 0 1

vth     vh_t  0 0.75
vinh    rh_in vh_t 0 ac 1
eofh    rh_t  rh_in servo_h 0 1
xhigh_t vdd 0 pb rh_t vh_t highn_t cmp_high
gsh     0 servo_h xhigh_t.d2 xhigh_t.d1 1
glh     servo_h 0 servo_h 0 1m
csh     servo_h 0 1

* ---------------------------------------------------------------------------
* resistor noise check
* ---------------------------------------------------------------------------
* Each part alone on an ideal current source, which is noiseless, so the
* open-circuit noise at its node is its own. 1 uA reads R from the op.
irh     0 nrh dc 1u ac 1
xrh     nrh 0 0 sky130_fd_pr__res_high_po w=1.41 l=15
irg     0 nrg dc 1u ac 1
xrg     nrg 0 sky130_fd_pr__res_generic_po w=2 l=40

* deck temperature in kelvin
btemp   tkelvin 0 v = temper + 273.15

.control
set num_threads=1

* ---------------------------------------------------------------------------
* operating point, charge mode
* ---------------------------------------------------------------------------
op
let vl_static = v(vl)
let vh_static = v(vh)
let i_charge  = i(vhold)
let supply    = v(vdd)
print vl_static vh_static i_charge > jitter_op.txt
alter vtl dc = $&vl_static
alter vth dc = $&vh_static
alter vpbref dc = $&v(pb)
set supply = $&supply

* timing capacitance, everything on RAMP at 1 MHz, code 0 of range 0 and code 63
* of range 2
ac lin 1 1meg 1meg
let cap_code0 = -imag(i(vhold)) / (2 * pi * 1e6)
print cap_code0 >> jitter_op.txt
alter vtrims dc = $supply
ac lin 1 1meg 1meg
let cap_code63 = -imag(i(vhold)) / (2 * pi * 1e6)
print cap_code63 >> jitter_op.txt
alter @vhold[acmag] = 0

* ---------------------------------------------------------------------------
* noise spectra, 1 kHz to 1 GHz
* ---------------------------------------------------------------------------
* Each noise command leaves its spectrum in the plot before the current one.

* PB free: PB itself, and the blocks with PB noise in them for comparison
noise v(pb) vinl dec 20 1k 1g
setplot previous
wrdata bias.txt onoise_spectrum

noise v(isense) vinl dec 20 1k 1g
setplot previous
wrdata ramp_charge_free.txt onoise_spectrum

noise v(vl) vinl dec 20 1k 1g
setplot previous
wrdata threshold_low_free.txt onoise_spectrum

noise v(vh) vinl dec 20 1k 1g
setplot previous
wrdata threshold_high_free.txt onoise_spectrum

* PB held: each block's own noise
alter @gpb[gain] = 1
noise v(isense) vinl dec 20 1k 1g
setplot previous
wrdata ramp_charge.txt onoise_spectrum

noise v(vl) vinl dec 20 1k 1g
setplot previous
wrdata threshold_low.txt onoise_spectrum

noise v(vh) vinl dec 20 1k 1g
setplot previous
wrdata threshold_high.txt onoise_spectrum

noise v(xlow_t.d2) vinl dec 20 1k 1g
setplot previous
wrdata comparator_low.txt onoise_spectrum inoise_spectrum

noise v(xhigh_t.d2) vinh dec 20 1k 1g
setplot previous
wrdata comparator_high.txt onoise_spectrum inoise_spectrum

* transfers from PB
alter @vpbref[acmag] = 1
ac dec 20 1k 1g
let to_vl     = v(vl) / v(pb)
let to_vh     = v(vh) / v(pb)
let to_charge = i(vhold) / v(pb)
wrdata bias_transfer.txt real(to_vl) imag(to_vl) real(to_vh) imag(to_vh) real(to_charge) imag(to_charge)

* ---------------------------------------------------------------------------
* discharge mode
* ---------------------------------------------------------------------------
* The sink pulls from RAMP, so its current is -i(vhold).
alter vup dc = 0
ac dec 20 1k 1g
let to_discharge = -i(vhold) / v(pb)
wrdata bias_transfer_discharge.txt real(to_discharge) imag(to_discharge)
alter @vpbref[acmag] = 0

noise v(isense) vinl dec 20 1k 1g
setplot previous
wrdata ramp_discharge.txt onoise_spectrum

alter @gpb[gain] = 0
op
let i_discharge = -i(vhold)
print i_discharge >> jitter_op.txt
noise v(isense) vinl dec 20 1k 1g
setplot previous
wrdata ramp_discharge_free.txt onoise_spectrum

* ---------------------------------------------------------------------------
* resistor noise check
* ---------------------------------------------------------------------------
* The open-circuit density over sqrt(4kTR) at the deck's temperature, which
* is 1 for a resistor that makes its thermal noise. Two points, as a single
* frequency leaves no spectrum vector.
op
let r_high    = v(nrh) / 1u
let r_generic = v(nrg) / 1u
let kelvin    = v(tkelvin)
let high_ref    = sqrt(4 * boltz * kelvin * r_high)
let generic_ref = sqrt(4 * boltz * kelvin * r_generic)
set high_ref    = $&high_ref
set generic_ref = $&generic_ref

noise v(nrh) irh dec 1 1k 10k
setplot previous
let res_high_noise_ratio = onoise_spectrum[0] / $high_ref
echo "res_high_noise_ratio = $&res_high_noise_ratio (res_high_po w=1.41 l=15 in .noise)"

noise v(nrg) irg dec 1 1k 10k
setplot previous
let res_generic_noise_ratio = onoise_spectrum[0] / $generic_ref
echo "res_generic_noise_ratio = $&res_generic_noise_ratio (res_generic_po w=2 l=40 in .noise)"
.endc
.end
