tune_sc switch check: on-resistance of candidate switches with both terminals at vcm (corner's vcm, 1 mV across)
Vsup vdd 0 {vdd}
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.902)}
V1 a1 vcm 1m
V2 a2 vcm 1m
V3 a3 vcm 1m
V4 a4 vcm 1m
XN1 a1 vdd vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 a2 vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 a3 0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 a4 0 vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
op
let r = -1m/i(V1)/1000
echo "ron_n_kohm = $&r"
let r = -1m/i(V2)/1000
echo "ron_nlvt_kohm = $&r"
let r = -1m/i(V3)/1000
echo "ron_plvt_kohm = $&r"
let r = -1m/i(V4)/1000
echo "ron_p_kohm = $&r"
.endc
.end
