char: device operating points for sizing
Vdd vdd 0 {vdd}
* NMOS sink candidate: 3 x (9.5/18) in series, diode, 2.2 uA
I1 vdd n1 2.2u
XN1a n1 n1 m1 0 sky130_fd_pr__nfet_01v8 w=9.5 l=18
XN1b m1 n1 m2 0 sky130_fd_pr__nfet_01v8 w=9.5 l=18
XN1c m2 n1 0 0 sky130_fd_pr__nfet_01v8 w=9.5 l=18
* same stack with wide cascode on top (self-cascode), output swept
XN2t o2 n1 t2 0 sky130_fd_pr__nfet_01v8 w=20 l=2
XN2a t2 n1 m3 0 sky130_fd_pr__nfet_01v8 w=9.5 l=18
XN2b m3 n1 m4 0 sky130_fd_pr__nfet_01v8 w=9.5 l=18
XN2c m4 n1 0 0 sky130_fd_pr__nfet_01v8 w=9.5 l=18
Vo o2 0 0.5
* lvt PMOS cascode, 2.2 uA, body at source
I2 p2 0 2.2u
XP2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
* PMOS diodes for vgf at 0.2 uA
I3 p3 0 0.2u
XP3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
I4 p4 0 1u
XP4 p4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2
I5 vdd n5 0.25u
XN5 n5 n5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
.control
set num_threads=1
op
echo "vgs_sink = $&v(n1)"
let a = vdd - v(p2)
echo "vsg_lvt_casc = $&a"
echo "vgf_diode = $&v(p3)"
let c = vdd - v(p4)
echo "vsg_ibdiode = $&c"
echo "vgs_nbias = $&v(n5)"
dc Vo 0.2 1.0 0.1
print i(Vo) v(t2)
.endc
.end
