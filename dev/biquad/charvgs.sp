charvgs: |Vgs| of diode-connected devices at several currents (body at source)
Vdd vdd 0 {vdd}
* PMOS diodes from vdd, body tied to source (vdd)
Ip1 p1 0 0.5u
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
Ip2 p2 0 0.5u
XP2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
Ip3 p3 0 0.5u
XP3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
Ip4 p4 0 0.5u
XP4 p4 p4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Ip5 p5 0 0.5u
XP5 p5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
* NMOS diodes
In1 vdd n1 1u
XN1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
In2 vdd n2 1u
XN2 n2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8
In3 vdd n3 1u
XN3 n3 n3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
In4 vdd n4 0.1u
XN4 n4 n4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
.control
set num_threads=1
op
let vd = v(vdd)
let lvt_2_4 = vd-v(p1)
echo "lvt_2_4 = $&lvt_2_4"
let reg_2_4 = vd-v(p2)
echo "reg_2_4 = $&reg_2_4"
let reg_1_8 = vd-v(p3)
echo "reg_1_8 = $&reg_1_8"
let lvt_8_1 = vd-v(p4)
echo "lvt_8_1 = $&lvt_8_1"
let reg_8_1 = vd-v(p5)
echo "reg_8_1 = $&reg_8_1"
echo "n_2_8 = $&v(n1)"
echo "nlvt_2_8 = $&v(n2)"
echo "n_8_1 = $&v(n3)"
echo "n_8_1_100n = $&v(n4)"
.endc
.end
