ststate: where start-up leaves the preamplifier's summing nodes, and what the channel does from there
* Design review V7 (note startup-summing-nodes). At the 10 kHz setting (vt10), or at vt = svt
* when given (signoff sim ... --at svt=0.15; secm, sdur and ston likewise), the startup bench's drive
* (bench/lib/drive.spice, ramp0 = 0: vdd and the electrodes' common mode ramp from zero in 10 us, uic)
* runs sdur; the electrodes' common mode ends secm above vdd/2 (0 as in every bench). A 1 kHz tone of
* 0.2 Vpp differential output (from the .ac gain at the operating point) starts at ston. Printed against
* the operating point: the summing nodes' common mode (sp/sn) at 1 ms, at ston and at the end, and its
* slope between 1 ms and ston; the common modes of the preamplifier's output, n1 and the output, and the
* supply current's share, at ston; the 1 kHz gain over the last two cycles of the tone beside the
* operating point's .ac gain.
.param svt = 0
.param sdur = 6m
.param ston = 2m
.param secm = 0
.csparam svt = {svt}
.csparam sdur = {sdur}
.csparam ston = {ston}
.csparam secm = {secm}
.include $ROOT/bench/lib/channel.spice
.option reltol=1e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15 itl4=50
.include $ROOT/bench/lib/fc10k.spice
.include $ROOT/bench/lib/probes.spice
.control
* vectors kept across 'destroy all' are made before any analysis (the const plot)
let op_s = 0
let op_pa = 0
let op_n1 = 0
let op_o = 0
let op_vcm = 0
let op_idd = 0
let op_g = 0
let op_gdb = 0
let s_va = 0
let s_vt = vt10
if svt gt 0
  let s_vt = svt
end
alterparam vt = $&s_vt
alterparam ramp0 = 1
reset
op
let op_s = (v(xdut.xpre.sp) + v(xdut.xpre.sn))/2
let op_pa = (v(xdut.pa_p) + v(xdut.pa_n))/2
let op_n1 = (v($su_n1p) + v($su_n1n))/2
let op_o = (v(outp) + v(outn))/2
let op_vcm = v(xdut.vcm)
let op_idd = -i(vdd)
destroy all
ac lin 1 1k 1k
let op_g = abs(v(outp) - v(outn))
let op_gdb = db(op_g)
destroy all
let s_va = 0.2/2/op_g/2
alterparam ramp0 = 0
reset
* after reset, which would undo it
alter @vdp[sin] = [ 0 $&s_va 1k $&ston ]
alter @vdn[sin] = [ 0 $&s_va 1k $&ston ]
let s_ecm = vdd_v/2 + secm
alter @vecm[pwl] = [ 0 0 10u $&s_ecm ]
save outp outn xdut.pa_p xdut.pa_n xdut.xpre.sp xdut.xpre.sn $su_n1p $su_n1n i(vdd)
tran 10u $&sdur 0 10u uic
let scm = (v(xdut.xpre.sp) + v(xdut.xpre.sn))/2 - op_s
let pcm = (v(xdut.pa_p) + v(xdut.pa_n))/2 - op_pa
let ncm = (v($su_n1p) + v($su_n1n))/2 - op_n1
let ocm = (v(outp) + v(outn))/2 - op_o
let ish = (-i(vdd) - op_idd)/op_idd
meas tran s1 find scm at=1m
meas tran s2 find scm at=$&ston
meas tran p2 find pcm at=$&ston
meas tran n2 find ncm at=$&ston
meas tran o2 find ocm at=$&ston
meas tran i2 find ish at=$&ston
let s3 = scm[length(time) - 1]
let slope = (s2 - s1)/(ston - 1e-3)
let t_end = sdur
echo "vt = $&s_vt V, vcm $&op_vcm V, summing nodes' CM at the operating point $&op_s V"
let a1 = 1e3*s1
let a2 = 1e3*s2
let a3 = 1e3*s3
let a4 = 1e3*slope
let a5 = 1e3*p2
let a6 = 1e3*n2
let a7 = 1e3*o2
echo "sum_cm_1ms_mv = $&a1"
echo "sum_cm_ton_mv = $&a2"
echo "sum_cm_end_mv = $&a3"
echo "sum_cm_slope_mv_per_s = $&a4"
echo "pa_cm_ton_mv = $&a5"
echo "n1_cm_ton_mv = $&a6"
echo "out_cm_ton_mv = $&a7"
echo "idd_share_ton = $&i2"
linearize outp outn
let n = length(time)
let w = 2*pi*1e3
let tt = time[n - 201, n - 2]
let vo = v(outp)[n - 201, n - 2] - v(outn)[n - 201, n - 2]
let co = 2*mean(vo*cos(w*tt))
let so = 2*mean(vo*sin(w*tt))
let g_tr = sqrt(co^2 + so^2)/(2*s_va)
let g_tr_db = db(g_tr)
let g_err_db = g_tr_db - op_gdb
echo "gain_op_db = $&op_gdb"
echo "gain_tr_db = $&g_tr_db"
echo "gain_err_db = $&g_err_db"
.endc
.end
