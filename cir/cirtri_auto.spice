* cirtri_auto: the channel in auto mode

.include cirtri.spice
.include tune_sc.spice
.include tune_cmp.spice
.include tune_dac.spice

* tune_loop: the master-slave loop that sets vtr; iref is the bias block's iref node, and vtr also
* feeds the four filter OTAs of the top
.subckt tune_loop iref vcm vtr sc_clk chop dvinv rep_en rst_int park cmp_clk
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 dec vdd vss
xbt   iref ib_rep ib_dac ib_sc vss bias_tune

* replica and its footers
* Its own CMFB owns its outputs, which reach the integrator's virtual grounds through the output chopper.
Xrep rinp rinn routp routn vtr vcm ibr rcmo rcmo rra1 rra1 rra2 rra2 rra3 rra3 vdd rvss bdota
* The replica sleeps through footers on vss and on ib, never by cutting ib alone (design review W5).
XFs rvss rep_on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ whole supply current at a few mV; L above minimum for low leakage asleep
XFi ibr rep_on ib_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the cascoded sink: a few mV at 1 uA

* measurement, comparator, DAC
xsc  sc_clk chop dvinv rep_en rst_int park rinp rinn routp routn intp intn rep_on vcm ib_sc vdd vss tune_sc
xcmp intp intn cmp_clk dec vdd vss tune_cmp
xdac b0 b1 b2 b3 b4 b5 b6 b7 b8 vtr ib_dac vdd vss tune_dac

* wire loads (cir/README.md), route lengths in um
Cw_rinp rinp vss 10f $ 100, beside tune_sc
Cw_rinn rinn vss 10f $ 100
Cw_routp routp vss 10f $ 100
Cw_routn routn vss 10f $ 100
Cw_intp intp vss 10f $ 100
Cw_intn intn vss 10f $ 100
Cw_rep_on rep_on vss 10f $ 100, to the two footers
Cw_rcmo rcmo vss 2f $ 20, loop-break join as in the biquad
Cw_rra1 rra1 vss 2f $ 20
Cw_rra2 rra2 vss 2f $ 20
Cw_rra3 rra3 vss 2f $ 20
Cw_ib_rep ib_rep vss 50f $ 500, from the bias block
Cw_ib_dac ib_dac vss 50f $ 500
Cw_ib_sc ib_sc vss 50f $ 500
Cw_sc_clk sc_clk vss 20f $ 200 each from the logic's edge
Cw_chop chop vss 20f
Cw_dvinv dvinv vss 20f
Cw_rep_en rep_en vss 20f
Cw_rst_int rst_int vss 20f
Cw_park park vss 20f
Cw_cmp_clk cmp_clk vss 20f
Cw_b0 b0 vss 20f
Cw_b1 b1 vss 20f
Cw_b2 b2 vss 20f
Cw_b3 b3 vss 20f
Cw_b4 b4 vss 20f
Cw_b5 b5 vss 20f
Cw_b6 b6 vss 20f
Cw_b7 b7 vss 20f
Cw_b8 b8 vss 20f
Cw_dec dec vss 20f
.ends tune_loop

* top: the manual channel's blocks with vtune from the loop's DAC
.subckt cirtri_auto elp eln outp outn iref sc_clk chop dvinv rep_en rst_int park cmp_clk
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 dec vdd vss
xbias iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd vss bias
xpre  elp eln pa_p pa_n vcm ib_pre vdd vss preamp
xbq   pa_p pa_n outp outn vtr vcm ib_f1 ib_f2 ib_f3 ib_f4 vdd vss biquad
xw    vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 pa_p pa_n vss cirtri_wires
xtl   iref vcm vtr sc_clk chop dvinv rep_en rst_int park cmp_clk b0 b1 b2 b3 b4 b5 b6 b7 b8 dec vdd vss
+ tune_loop
Cw_vtr vtr vss 100f $ 1000, from the DAC to the five bdota as vcm
.ends cirtri_auto
