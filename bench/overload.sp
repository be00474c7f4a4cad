overload: recovery from a 20 mV, 10 ms differential electrode pulse at the 10 kHz setting
* Project row: overload (recover_ms, at most 10 ms), design review R8. The channel under the benches'
* drive (bench/lib/drive.spice), with a pulse source in series with each electrode's 10 kOhm (a series
* source and resistor carry the same current in either order): +10 mV on elp and -10 mV on eln, 20 mV
* differential, 1 us edges, from t_on = 0.5 ms for 10 ms. The transient starts from the operating point
* (the specification: transients start from a settled operating point), at vt10 (bench/lib/fc10k.spice).
* Recovered: the differential output within 50 mV of its value just before the pulse, and the common
* modes of the outputs, of the preamplifier's outputs, of its summing nodes sp/sn and of the biquad's n1
* each within 25 mV of the operating point, from then to the end of the run. The run lasts 300 ms after
* the pulse (time points at most 0.1 ms apart): after the fast recovery the differential output moves
* on slowly, by up to tens of mV over tens of ms (note startup-summing-nodes), and that excursion must
* stay within the 50 mV too. recover_ms is the time from the pulse's end; a run that ends unrecovered
* prints recover_ms = 1000 (a failing figure) and says so; the end-of-run line gives each quantity's
* distance.
* vsb_max_v (recorded, not a row: overload is not operation) is the largest source-body voltage of any
* body-driven device (M1, M2, M13, M14 of the four filter OTAs) from the pulse's start to the run's end.
* Recorded too: out_slow_mv, the largest distance of the differential output from its value before the
* pulse from 1 ms after the pulse to the end, out_slow_at_ms when it is reached (after the pulse), and
* out_res_mv, that distance at the end of the run.
.include $ROOT/cir/cirtri.spice
.include $ROOT/bench/lib/drive.spice
.param ol_on = 0.5m
.param ol_w = 10m
.param ol_a = 10m
.csparam ol_on = {ol_on}
.csparam ol_w = {ol_w}
Vop elp elq dc 0 pulse(0 {ol_a} {ol_on} 1u 1u {ol_w - 1u} 1)
Von eln eln2 dc 0 pulse(0 {-ol_a} {ol_on} 1u 1u {ol_w - 1u} 1)
xdut elq eln2 outp outn vtune iref vdd 0 cirtri
* The start-up bench's tolerances (note startup-bench-time), far finer than the 25 mV and 50 mV
* that the check reads.
.option reltol=1e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15 itl4=50
.include $ROOT/bench/lib/fc10k.spice
.include $ROOT/bench/lib/probes.spice
.control
let ol_d0 = 0
let ol_cmo = 0
let ol_cmp = 0
let ol_cms = 0
let ol_cmn1 = 0
let ol_vsb = 0
let ol_t = 0
let ol_end = ol_on + ol_w
let ol_stop = ol_end + 300m
alterparam vt = $&vt10
reset
op
let ol_cmo = (v(outp) + v(outn))/2
let ol_cmp = (v(xdut.pa_p) + v(xdut.pa_n))/2
let ol_cms = (v(xdut.xpre.sp) + v(xdut.xpre.sn))/2
let ol_cmn1 = (v($su_n1p) + v($su_n1n))/2
echo "operating point: output CM $&ol_cmo V, preamp CM $&ol_cmp V, summing nodes' CM $&ol_cms V, n1 CM $&ol_cmn1 V"
destroy all
save outp outn xdut.pa_p xdut.pa_n xdut.xpre.sp xdut.xpre.sn $su_n1p $su_n1n vdd $th_bodies
tran 10u $&ol_stop 0 100u
let ol_dv = v(outp) - v(outn)
meas tran ol_dpre find ol_dv at=$&ol_on
let ol_d0 = ol_dpre
let ol_do = v(outp) - v(outn) - ol_d0
let ol_eo = (v(outp) + v(outn))/2 - ol_cmo
let ol_ep = (v(xdut.pa_p) + v(xdut.pa_n))/2 - ol_cmp
let ol_es = (v(xdut.xpre.sp) + v(xdut.xpre.sn))/2 - ol_cms
let ol_en = (v($su_n1p) + v($su_n1n))/2 - ol_cmn1
let ol_bad = (abs(ol_do) gt 0.05) | (abs(ol_eo) gt 0.025) | (abs(ol_ep) gt 0.025)
let ol_bad = ol_bad | (abs(ol_es) gt 0.025) | (abs(ol_en) gt 0.025)
let ol_after = time ge ol_on
foreach ol_b $th_bodies
  let ol_x = vecmax((v(vdd) - v($ol_b))*ol_after)
  if ol_x gt ol_vsb
    let ol_vsb = ol_x
  end
end
let ol_n = length(time)
let ol_k = ol_n - 1
let ol_a1 = ol_do[ol_k]
let ol_a2 = ol_eo[ol_k]
let ol_a3 = ol_ep[ol_k]
let ol_a4 = ol_es[ol_k]
let ol_a5 = ol_en[ol_k]
echo "end of run against the state before the pulse: differential output $&ol_a1 V; against the operating point: output CM $&ol_a2 V, preamp CM $&ol_a3 V, summing nodes' CM $&ol_a4 V, n1 CM $&ol_a5 V"
let ol_lastbad = vecmax(ol_bad*time)
let ol_t = (ol_lastbad - ol_end)*1e3
if ol_t lt 0
  let ol_t = 0
end
if ol_bad[ol_k] gt 0
  echo "note: not recovered by the end of the run (300 ms after the pulse)"
  let ol_t = 1000
end
let recover_ms = ol_t
let vsb_max_v = ol_vsb
let out_res_mv = 1e3*ol_a1
let ol_late = time ge (ol_end + 1m)
let ol_dl = abs(ol_do)*ol_late
let out_slow_mv = 1e3*vecmax(ol_dl)
let out_slow_at_ms = (vecmax((ol_dl ge vecmax(ol_dl))*time) - ol_end)*1e3
echo "recover_ms = $&recover_ms"
echo "vsb_max_v = $&vsb_max_v"
echo "out_res_mv = $&out_res_mv"
echo "out_slow_mv = $&out_slow_mv"
echo "out_slow_at_ms = $&out_slow_at_ms"
.endc
.end
