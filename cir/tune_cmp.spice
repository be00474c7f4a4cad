* tune_cmp: clocked comparator of Cirtri's auto mode (doc/notes/tune-cmp-design.md)
* clk high: evaluate; out high when inp > inn, held until the next rising edge
* StrongARM latch (lvt NMOS pair), skewed inverters, NOR SR latch, output inverter; 29 MOS
* Sizes in um (decks run with scale 1e-6)

.subckt tune_cmp inp inn clk out vdd vss
* ---- clock: an inverter pair of its own (real edges at the corner's supply); cki high = evaluate
XK1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first inverter, minimum: loads only the logic's pin
XK1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet for balanced edges
XK2n cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter 2x: drives the tail and four precharge gates
XK2p cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ second inverter
* ---- StrongARM latch: inputs, tail, regenerative pair, precharge
XT s cki vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch: W=2 leaves the pair's source near vss at the decision
XIP xp inp s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input; lvt: decides at a 0.45 V input CM at ss_cold (0.11 us); 8 um^2 a side for a few mV offset sigma
XIN xn inn s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input, matched to XIP
XNP op on xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative nfet, small: fast, little load on xp
XNN on op xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative nfet
XPP op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pfet, 2x the nfet
XPN on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pfet
XRP op cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge op to vdd while cki is low
XRN on cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge on
XRXP xp cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge xp: no memory of the last decision
XRXN xn cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge xn
* ---- skewed inverters: low threshold, pass only the winner's fall to 0
XSPn sp op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down: threshold well below the common dip
XSPp sp op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XSNn sn on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSPn
XSNp sn on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSPp
* ---- SR latch of two NORs: sp high (op low: inp > inn) sets q; both low (precharge) hold
XA1n qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR qb = !(sp | q): parallel pull-downs
XA2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
XA1p qb sp na vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up pair, 2x
XA2p na q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up
XB1n q sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR q = !(sn | qb), as the other
XB2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
XB1p q sn nb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up pair
XB2p nb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up
* ---- output: an inverter from qb, so out = q and the pin's load stays off the latch
XOn out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter
XOp out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter
* wire loads (cir/README.md): 10 fF on each internal net
Cw_ckb ckb vss 10f
Cw_cki cki vss 10f
Cw_s s vss 10f
Cw_xp xp vss 10f
Cw_xn xn vss 10f
Cw_op op vss 10f
Cw_on on vss 10f
Cw_na na vss 10f
Cw_nb nb vss 10f
Cw_sp sp vss 10f
Cw_sn sn vss 10f
Cw_q q vss 10f
Cw_qb qb vss 10f
.ends tune_cmp
