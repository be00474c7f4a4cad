bias_op: bias block operating point; each ib pin at 0.9 V and at vdd - 1.0 V
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vpre ppre 0 0.9
Vf1 pf1 0 0.9
Vf2 pf2 0 0.9
Vf3 pf3 0 0.9
Vf4 pf4 0 0.9
* ammeters: current into each ib pin (the sink's current)
Vapre ppre ib_pre 0
Xdut iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd 0 bias
Vaf1 pf1 ib_f1 0
Vaf2 pf2 ib_f2 0
Vaf3 pf3 ib_f3 0
Vaf4 pf4 ib_f4 0
.control
set num_threads=1
op
let vd = v(vdd)
let vb = v(xdut.xo.vb)
let vb_below_vdd = vd - vb
let vcm = v(vcm)
let idd_ua = -i(Vdd)*1e6
let ipre_09 = i(Vapre)*1e6
let if1_09 = i(Vaf1)*1e6
let if2_09 = i(Vaf2)*1e6
let if3_09 = i(Vaf3)*1e6
let if4_09 = i(Vaf4)*1e6
let vo1 = v(xdut.o1)
let vt = v(xdut.xo.t)
let vx0 = v(xdut.xo.x0)
echo "vb_below_vdd = $&vb_below_vdd"
echo "vcm = $&vcm"
echo "idd_ua = $&idd_ua"
echo "ipre_09_ua = $&ipre_09"
echo "if1_09_ua = $&if1_09"
echo "if2_09_ua = $&if2_09"
echo "if3_09_ua = $&if3_09"
echo "if4_09_ua = $&if4_09"
echo "o1 = $&vo1"
echo "t = $&vt"
echo "x0 = $&vx0"
let vlo = vd - 1.0
set vlo = $&vlo
alter Vpre dc = $vlo
alter Vf1 dc = $vlo
alter Vf2 dc = $vlo
alter Vf3 dc = $vlo
alter Vf4 dc = $vlo
op
let ipre_lo = i(Vapre)*1e6
let if1_lo = i(Vaf1)*1e6
let if2_lo = i(Vaf2)*1e6
let if3_lo = i(Vaf3)*1e6
let if4_lo = i(Vaf4)*1e6
echo "ipre_lo_ua = $&ipre_lo"
echo "if1_lo_ua = $&if1_lo"
echo "if2_lo_ua = $&if2_lo"
echo "if3_lo_ua = $&if3_lo"
echo "if4_lo_ua = $&if4_lo"
.endc
.end
