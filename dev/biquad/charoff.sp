charoff: built-in offset of a regular/lvt NMOS pair with inputs near vdd (vdd - v(g) at balance)
Vdd vdd 0 {vdd}
It0 t0 0 1u
XA0 vdd vdd t0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Ig0 vdd g0 0.5u
XB0 g0 g0 t0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
It1 t1 0 1u
XA1 vdd vdd t1 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Ig1 vdd g1 0.5u
XB1 g1 g1 t1 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2
It2 t2 0 1u
XA2 vdd vdd t2 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Ig2 vdd g2 0.5u
XB2 g2 g2 t2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=3
It3 t3 0 1u
XA3 vdd vdd t3 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Ig3 vdd g3 0.5u
XB3 g3 g3 t3 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=4
It4 t4 0 1u
XA4 vdd vdd t4 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Ig4 vdd g4 0.5u
XB4 g4 g4 t4 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
It5 t5 0 1u
XA5 vdd vdd t5 0 sky130_fd_pr__nfet_01v8 w=1 l=3
Ig5 vdd g5 0.5u
XB5 g5 g5 t5 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2
It6 t6 0 1u
XA6 vdd vdd t6 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Ig6 vdd g6 0.5u
XB6 g6 g6 t6 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
It7 t7 0 1u
XA7 vdd vdd t7 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2
Ig7 vdd g7 0.5u
XB7 g7 g7 t7 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
.control
set num_threads=1
op
let off0 = v(vdd) - v(g0)
echo "off0 = $&off0"
let off1 = v(vdd) - v(g1)
echo "off1 = $&off1"
let off2 = v(vdd) - v(g2)
echo "off2 = $&off2"
let off3 = v(vdd) - v(g3)
echo "off3 = $&off3"
let off4 = v(vdd) - v(g4)
echo "off4 = $&off4"
let off5 = v(vdd) - v(g5)
echo "off5 = $&off5"
let off6 = v(vdd) - v(g6)
echo "off6 = $&off6"
let off7 = v(vdd) - v(g7)
echo "off7 = $&off7"
let tt0 = v(t0)
echo "t0 = $&tt0"
.endc
.end
