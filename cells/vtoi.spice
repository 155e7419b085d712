* ---------------------------------------------------------------------------
* vtoi.spice               reference voltage to bias current
* ---------------------------------------------------------------------------
* The OTA output (GATE) and the follower gate (FG) are separate ports. The
* top cell joins them, and the loop bench breaks the loop between the two.
.subckt vtoi VDD VSS VREF PB GATE FG

* ---------------------------------------------------------------------------
* OTA
* ---------------------------------------------------------------------------
* tail, half a follower head (5 uA)
* The tail hangs on HD rather than PB because a PB unit would leave it only
* 0.23 V of Vsd at ss_cold, below its own Vdsat.
xtail   TAIL HD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58

* input pair, lvt 16/8
* The long channel gives the gain (about 44 dB at tt), and the moderate
* W/L lifts TAIL so that xin_fb keeps 0.15 V beyond Vdsat at ff, 125 C and
* 1.62 V, while the tail keeps 0.15 V of Vsd at ss_cold.
xin_ref MIR  VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58
xin_fb  GATE SRC  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58

* mirror load, long for output resistance
xld_dio MIR  MIR  VSS  VSS sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xld_out GATE MIR  VSS  VSS sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58

* compensation, 1.3 pF
xcc     GATE VSS  sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ---------------------------------------------------------------------------
* follower and RB
* ---------------------------------------------------------------------------
* The follower is 2400/0.5 in an isolated p-well with its body at SRC. Its
* gate must stay well below TAIL, and the lvt pfet threshold falls to about
* 0.41 V at ff and 125 C, so the follower runs in deep weak inversion, where
* each doubling of its width lowers FG by about 30 mV when hot.
* With the body at VSS the OTA output margin at ss_cold drops from 0.24 V to
* 0.15 V and goes negative at ff, 125 C.
xfol1   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58
xfol2   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58
xfol3   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58
xfol4   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58
xfol5   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58
xfol6   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58
xfol7   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58
xfol8   HD   FG   SRC  SRC sky130_fd_pr__nfet_01v8_lvt  w=300 l=0.5 ad=87    as=87    pd=600.58 ps=600.58

* p-well to deep n-well junction of the follower, about 60 um by 50 um
* The junction is a fixed capacitor here because the kit's pw2dn diode drove the
* operating point into a false solution (KCL off by 10 uA after gmin stepping).
cdnw    SRC  VSS  0.6p

* RB = 60 kohm, high_po-rich
* The 7.9 kohm generic part is a first cut. Its share sets the temperature
* coefficient of IB, which can later hold the loop delays steady.
xrb_h   SRC  RB1  VSS sky130_fd_pr__res_high_po    w=1.41 l=224
xrb_g   RB1  VSS  sky130_fd_pr__res_generic_po     w=2    l=320

* ---------------------------------------------------------------------------
* follower head and transfer to PB
* ---------------------------------------------------------------------------
* The follower drain takes a wide lvt head of its own, because a mirror unit
* needs about 1.05 V of Vsg at ss_cold and would leave the follower no Vds.
* Only the copy ratios on PB set the frequency, so the mismatch of this
* transfer step moves every copy together and does no harm.
xhead1  HD   HD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xhead2  HD   HD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58

* half copy, 5 uA
xcopy   NT   HD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58

* nfet step, long for Vdsat well under PB at ss_cold
xn_dio  NT   NT   VSS  VSS sky130_fd_pr__nfet_01v8     w=4   l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
xn_out  PB   NT   VSS  VSS sky130_fd_pr__nfet_01v8     w=4   l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* PB diode, one 10/10 mirror unit (5 uA)
xpb     PB   PB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* start-up
* ---------------------------------------------------------------------------
* With no current SRC sits at VSS and this device conducts from HD, which
* wakes the follower head, the OTA tail and the transfer to PB. In operation
* its Vgs is the OTA offset, a few mV, and whatever it leaks still flows
* through RB, so IB is unchanged.
xstart  HD   VREF SRC  VSS sky130_fd_pr__nfet_01v8_lvt  w=1   l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* estimated wire loads
cw_gate GATE VSS 5f
cw_src  SRC  VSS 10f
cw_pb   PB   VSS 10f
cw_hd   HD   VSS 5f
cw_nt   NT   VSS 3f
cw_tail TAIL VSS 3f
cw_mir  MIR  VSS 3f
.ends vtoi
