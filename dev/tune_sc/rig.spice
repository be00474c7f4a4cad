* tune_sc dev rig: the replica bdota (schematic) with NMOS footers on its vss and its ib sink (gates on
* rep_on), loop-break pairs joined; tune_sc with its own supply source (Vsc) and the replica with its own
* (Vrp) so each draw can be read; ideal 1 uA sinks with a 50 mV compliance knee (as the bias block's
* cascoded sink, which draws nothing once its switch opens); vcm ideal per corner.
* The deck drives vtune (vt = v(vdd_r) - v(vtune)) and the digital inputs sc_clk chop dvinv rep_en rst_int.
.include $ROOT/cir/tune_sc.spice
Vsup vdd 0 {vdd}
Vsc vdd vdd_sc 0
Vrp vdd vdd_r 0
* vcm per corner (cir/README contract; 0.902 V at tt)
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.902)}
Xrep rinp rinn routp routn vtune vcm ibr cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd_r vssr bdota
Vj0 cmo vg 0
Vj1 ra1 vc1 0
Vj2 ra2 vc2 0
Vj3 ra3 vc3 0
XFv vssr rep_on 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XFi ibr rep_on ibs 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bsr ibs 0 I = {1u}*tanh(max(v(ibs),0)/0.05)
Xsc sc_clk chop dvinv rep_en rst_int park rinp rinn routp routn intp intn rep_on vcm ibt vdd_sc 0 tune_sc
Bst ibt 0 I = {1u}*tanh(max(v(ibt),0)/0.05)
* routes to the replica and the comparator (100 um each, 10 fF) and the comparator's gates (~10 fF)
Cw_rinp rinp 0 10f
Cw_rinn rinn 0 10f
Cw_routp routp 0 10f
Cw_routn routn 0 10f
Cw_intp intp 0 20f
Cw_intn intn 0 20f
Cw_rep_on rep_on 0 30f
