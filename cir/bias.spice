* Cirtri bias block: NMOS mirror tree from the bench reference, and the common-mode reference vcm.
*
* iref (1.0 uA from an ideal bench source tied to vdd) flows into a self-cascoded NMOS master.
* Every output copies it with the same composite: two regular-Vt long units (the mirror proper, moderate
* inversion, for matching) under one wide low-Vt cascode whose gate is the same iref node. The cascode's
* lower Vgs leaves the units' Vds = Vgs(unit) - Vgs(cascode), identical in master and outputs (0.227 to
* 0.253 V over the five corners, dev bench bias_op), so each output keeps its current and its output
* resistance with its pin at vdd - 1.0 V (0.62 V at 1.62 V): within 0.1% of its current at 0.9 V (bias_op,
* five corners).
*
* vcm (Cirtri architecture, Levels, Common mode; design review R2): a replica of the filter OTA's level
* shifter (pfet_01v8_lvt W=2 L=4, own n-well, body at source, 0.5 uA pull-up, drain at vss) whose gate
* is vcm and whose source vb is held at vdd - 0.25 V by a one-pole loop. The 0.25 V comes from no
* resistor: it is the built-in offset of an NMOS pair whose one side (gate at vdd) is a regular-Vt
* device (W/L 1/4) and whose other side (gate at vb) is a low-Vt device at 4.5 times its W/L, same
* current, Vgs(A) - Vgs(B) = dVt + n*UT*ln(ratio). dVt falls a little and n*UT rises with
* temperature, and a long B (L=4) keeps dVt steady over process; B's width sets the centre. Result
* (dev bench bias_op): vdd - vb = 0.2523 tt, 0.2537 ss_hot, 0.2466 ss_cold, 0.2534 ff_cold, 0.2597 ff_hot;
* mismatch sigma 1.8 mV (5 samples, tt). The loop sets vcm = vb - |Vgs(LS)| at 0.5 uA: 0.902 tt,
* 0.705 ss_hot, 0.609 ss_cold, 1.119 ff_cold, 1.216 ff_hot (bias_op).
* Loop: vb up -> B conducts more -> o1 down -> follower lowers vcm -> replica lowers vb. Dominant pole
* at o1 (Cc to vdd, so vcm follows vdd at high frequency like the bodies it is made for). Its margin is
* judged in place, with every gate that vcm feeds and the vcm route, by the stab bench (row pm_bias):
* 81.1 deg tt, 82.1 ss_hot, 81.9 ss_cold, 80.3 ff_cold, 83.0 ff_hot (stab bench, worst over vt, whole
* make test with the extracted bdota; vt moves it by less than 0.01 deg).
*
* Currents from vdd: iref 1.0, pair tail 1.0, replica 0.5, follower 0.5 = 3.0 uA (bias_op, tt: 2.99 uA);
* the five 1.0 uA outputs are drawn through the fed blocks' own PMOS diodes. Start-up from a 10 us supply
* ramp: vcm within 1 mV of its final value 1.25 us after the ramp (bias_startup, tt, ss_cold, ff_hot).
* Sizes in um (decks run with scale 1e-6).
*
* bias_open brings the vb/vcm loop's break out for the stab bench (design review V3): o1, the amplifier's
* output (B's drain, the PMOS mirror, Cc), and gf, the follower's gate that it drives. bias is bias_open
* with the join made in its instance line.

.subckt bias_open iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd vss o1 gf

* --- master, 1.0 uA: two 0.5 uA units (separate instances) under one low-Vt cascode ---
* units W=2 L=16: 32 um^2 each for matching (output current sigma 0.3-0.7%, bias_op, tt, 5 samples),
* moderate inversion at 0.5 uA
XM0a x0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0b x0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode: low-Vt, W/L = 8 (weak inversion), gate on iref, so Vds(units) = Vgs(unit) - Vgs(cascode)
XMc0 iref iref x0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- outputs, 1.0 uA each: the same composite, so the units see the master's Vds exactly ---
XMpa xpre iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb xpre iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc ib_pre iref xpre vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1a xf1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1b xf1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1c ib_f1 iref xf1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2a xf2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2b xf2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c ib_f2 iref xf2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3a xf3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3b xf3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3c ib_f3 iref xf3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4a xf4 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4b xf4 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4c ib_f4 iref xf4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- vb loop: pair tail 1.0 uA (two units), follower sink 0.5 uA (one unit) ---
XMta xt iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtb xt iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtc t iref xt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfa xfs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-current cascode: half the width keeps the master's density
XMfc vcm iref xfs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* offset pair, 0.5 uA a side. A: regular Vt, W/L = 1/4, gate at vdd. B: low Vt, W/L = 4.5/4, gate at vb.
* The Vt step plus the 4.5x W/L ratio give vdd - vb = 0.25 V at balance (see header); W of B trims it.
XA da vdd t vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB o1 vb t vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
* PMOS mirror, low-Vt W=8 L=4: weak inversion, so the pull-up still saturates at Vsd = 0.25 V;
* L=4 for output resistance (o1 sits 0.21 V below vdd at ff_hot, bias_op)
XPA da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB o1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-up of the replica: a copy of the diode, 0.5 uA into vb
XPU vb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica level shifter: exactly the filter OTA's (pfet_01v8_lvt W=2 L=4, own n-well = vb, drain at vss)
XLS vss vcm vb vb sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* follower driving vcm: low-Vt (its body sits 0.6-1.2 V below its source), W/L = 4 for a low
* open-loop output impedance and to keep o1 below vdd; its gate gf is the loop's break (bias_open)
XF vdd gf vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole at o1: MIM 30 x 30 um (about 1.8 pF) to vdd
XCc o1 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30


* ---- estimated wire loads (cir/README.md, wire loads: 0.1 fF/um; a net inside the block 100 um;
* iref counts as the block's: its pin sits at the block's edge; the break o1/gf lies beside the
* follower, so o1 carries the net's load and gf none) ----
Cw_iref iref vss 10f
Cw_da da vss 10f
Cw_o1 o1 vss 10f
Cw_t t vss 10f
Cw_vb vb vss 10f
Cw_x0 x0 vss 10f
Cw_xf1 xf1 vss 10f
Cw_xf2 xf2 vss 10f
Cw_xf3 xf3 vss 10f
Cw_xf4 xf4 vss 10f
Cw_xfs xfs vss 10f
Cw_xpre xpre vss 10f
Cw_xt xt vss 10f
.ends bias_open

* bias: the join. The follower's gate gf is the amplifier's output o1.
.subckt bias iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd vss
Xo iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd vss o1 o1 bias_open
.ends bias

* bias_tune: the auto-mode loop's branches (Cirtri architecture, Automatic tuning), 1.0 uA each into the
* replica bdota (ib_rep, through its NMOS footer), the DAC (ib_dac) and the SC cell (ib_sc). Each is the
* same composite as the outputs above (two W=2 L=16 units under a low-Vt cascode, gates on the master's
* iref node), so each copies iref with the master's Vds. Only cirtri_auto instantiates it: the manual
* top has no such branches and draws nothing for them. Its iref pin is the bias block's iref net.
.subckt bias_tune iref ib_rep ib_dac ib_sc vss
XMra xrep iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrb xrep iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrc ib_rep iref xrep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMda xdac iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdb xdac iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdc ib_dac iref xdac vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsa xsc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsb xsc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc ib_sc iref xsc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* estimated wire loads (cir/README.md: a net inside the block, 100 um, 10 fF)
Cw_xrep xrep vss 10f
Cw_xdac xdac vss 10f
Cw_xsc xsc vss 10f
.ends bias_tune
