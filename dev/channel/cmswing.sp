cmswing: common modes and body voltages under the THD drive (0.5 Vpp out at 1 kHz, cutoff at 10 kHz)
* The thd bench's drive and run (bench/lib/thd.spice, opp = 0.5), and beside its figures: the common
* modes of the preamplifier's output (pa), of n1 and of the channel's output against vcm, at rest and
* over the last 2 ms (mean, and the extreme), and the largest source-body voltage of each OTA's
* bodies over the last 2 ms. Shows where the vsb row's figure comes from (doc/notes/preamp-cm-sense-nonlinearity.md).
.param opp = 0.5
.csparam opp = {opp}
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/fc10k.spice
.include $ROOT/bench/lib/probes.spice
.control
let ac_gain = 0
ac lin 1 1k 1k
let ac_gain = abs(v(outp) - v(outn))
destroy all
let cs_va = opp/2/ac_gain/2
alterparam va = $&cs_va
reset
save outp outn xdut.pa_p xdut.pa_n xdut.vcm vdd $su_n1p $su_n1n $th_bodies
tran 2u 5m 0 2u
let cs_pa = (v(xdut.pa_p) + v(xdut.pa_n))/2 - v(xdut.vcm)
let cs_out = (v(outp) + v(outn))/2 - v(xdut.vcm)
let cs_n1 = (v($su_n1p) + v($su_n1n))/2 - v(xdut.vcm)
let cs_n = length(time)
let cs_pa_rest_mv = 1e3*cs_pa[0]
let cs_out_rest_mv = 1e3*cs_out[0]
let cs_tpa = cs_pa[cs_n*0.6, cs_n - 1]
let cs_tout = cs_out[cs_n*0.6, cs_n - 1]
let cs_tn1 = cs_n1[cs_n*0.6, cs_n - 1]
let pa_cm_rest_mv = cs_pa_rest_mv
let pa_cm_mean_mv = 1e3*mean(cs_tpa)
let pa_cm_min_mv = 1e3*vecmin(cs_tpa)
let out_cm_rest_mv = cs_out_rest_mv
let out_cm_mean_mv = 1e3*mean(cs_tout)
let out_cm_max_mv = 1e3*vecmax(cs_tout)
let n1_cm_mean_mv = 1e3*mean(cs_tn1)
echo "pa_cm_rest_mv = $&pa_cm_rest_mv"
echo "pa_cm_mean_mv = $&pa_cm_mean_mv"
echo "pa_cm_min_mv = $&pa_cm_min_mv"
echo "out_cm_rest_mv = $&out_cm_rest_mv"
echo "out_cm_mean_mv = $&out_cm_mean_mv"
echo "out_cm_max_mv = $&out_cm_max_mv"
echo "n1_cm_mean_mv = $&n1_cm_mean_mv"
let cs_k = 1
foreach cs_b $th_bodies
  let cs_vsb = v(vdd) - v($cs_b)
  let cs_t = cs_vsb[cs_n*0.6, cs_n - 1]
  let cs_mx = vecmax(cs_t)
  echo "vsb_body$&cs_k = $&cs_mx"
  let cs_k = cs_k + 1
end
.endc
.end
