startup: settling from a 10 us supply ramp with iref present, at the 10 kHz setting and the span's ends
* Row: startup (settle_ms). The known-good state is the operating point at the same corner and vt, and
* it must itself hold each common mode within 50 mV of vcm. The transient starts from all nodes at zero
* (uic) while vdd and the electrodes' common mode ramp from zero in 10 us. Settled: the common modes of
* the channel's outputs, of the preamplifier's outputs and of the biquad's n1 each within 25 mV of
* their known-good values, and the supply current within 5% of its own, from then to the end of the
* 12 ms run (past the row's 10 ms). A run that ends unsettled prints settle_ms = 1000 (a failing
* figure) and says so; the worst vt is the figure.
* The preamplifier's summing nodes (design review V7) do not settle: the electrodes' ramp couples them
* through Cin and the pseudo-resistors take hours to move them (note startup-summing-nodes). The bench
* shows instead that the channel does its job where start-up leaves them: the common modes above, and
* at the 10 kHz setting the 1 kHz gain after start-up within the gain row (39 to 41 dB), else
* settle_ms = 1000 with the reason. The gain is read from a 1 kHz tone of 0.2 Vpp differential output
* (amplitude from the .ac gain at the operating point) that starts at 9 ms, by a DFT over its last two
* cycles (10 to 12 ms); gain_startup_db prints it beside gain_op_db, the .ac gain at the operating
* point. sum_cm_mv (recorded) is the summing nodes' common mode at the end of the run against the
* operating point, the largest of the three vt.
.include $ROOT/bench/lib/channel.spice
* Tolerances for the start-up transient alone: with the defaults (under signoff's hsa compatibility)
* 2 ms of this transient took over 5 minutes, and one corner's run passed the bench's time limit;
* with these 0.5 ms took 18 s. They are far finer than what the check reads (25 mV, 5%).
.option reltol=1e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15 itl4=50
.include $ROOT/bench/lib/fc10k.spice
.include $ROOT/bench/lib/probes.spice
.control
let su_i = 0
let su_vt = 0
let su_worst = 0
let su_cmo = 0
let su_cmp = 0
let su_cmn1 = 0
let su_idd = 0
let su_t = 0
let su_last = 0
let su_cms = 0
let su_sum = 0
let su_g = 0
let su_va = 0
let su_gop = 0
let su_gtr = 0
let su_w = 2*pi*1e3
while su_i lt 3
  if su_i = 0
    let su_vt = vt_lo
  end
  if su_i = 1
    let su_vt = vt10
  end
  if su_i = 2
    let su_vt = vt_hi
  end
  alterparam vt = $&su_vt
  alterparam ramp0 = 1
  reset
  op
  let su_cmo = (v(outp) + v(outn))/2
  let su_cmp = (v(xdut.pa_p) + v(xdut.pa_n))/2
  let su_cmn1 = (v($su_n1p) + v($su_n1n))/2
  let su_idd = -i(vdd)
  let su_cms = (v($su_sp) + v($su_sn))/2
  if (abs(su_cmo - v(xdut.vcm)) gt 0.05) | (abs(su_cmp - v(xdut.vcm)) gt 0.05) | (abs(su_cmn1 - v(xdut.vcm)) gt 0.05)
    echo "ERROR: the operating point at vt = $&su_vt V has a common mode more than 50 mV from vcm"
  end
  destroy all
  if su_i = 1
    ac lin 1 1k 1k
    let su_g = abs(v(outp) - v(outn))
    let su_gop = db(su_g)
    let su_va = 0.2/2/su_g/2
    destroy all
  end
  alterparam ramp0 = 0
  reset
  if su_i = 1
    alter @vdp[sin] = [ 0 $&su_va 1k 9m ]
    alter @vdn[sin] = [ 0 $&su_va 1k 9m ]
  end
  save outp outn xdut.pa_p xdut.pa_n $su_n1p $su_n1n $su_sp $su_sn i(vdd)
  tran 10u 12m 0 20u uic
  let su_bad = (abs((v(outp) + v(outn))/2 - su_cmo) gt 0.025)
  let su_bad = su_bad | (abs((v(xdut.pa_p) + v(xdut.pa_n))/2 - su_cmp) gt 0.025)
  let su_bad = su_bad | (abs((v($su_n1p) + v($su_n1n))/2 - su_cmn1) gt 0.025)
  let su_bad = su_bad | (abs(-i(vdd) - su_idd) gt 0.05*su_idd)
  let su_n = length(time)
  let su_last = su_bad[su_n - 1]
  let su_d1 = (v(outp)[su_n - 1] + v(outn)[su_n - 1])/2 - su_cmo
  let su_d2 = (v(xdut.pa_p)[su_n - 1] + v(xdut.pa_n)[su_n - 1])/2 - su_cmp
  let su_d3 = (v($su_n1p)[su_n - 1] + v($su_n1n)[su_n - 1])/2 - su_cmn1
  let su_d4 = (-i(vdd)[su_n - 1] - su_idd)/su_idd
  let su_d5 = (v($su_sp)[su_n - 1] + v($su_sn)[su_n - 1])/2 - su_cms
  echo "at vt = $&su_vt V, end of run against the operating point: output CM $&su_d1 V, preamp CM $&su_d2 V, n1 CM $&su_d3 V, supply current $&su_d4 (share), summing nodes' CM $&su_d5 V"
  if abs(su_d5) gt abs(su_sum)
    let su_sum = su_d5
  end
  let su_t = vecmax(su_bad*time)*1e3
  if su_i = 1
    linearize outp outn
    let su_m = length(time)
    let su_tt = time[su_m - 201, su_m - 2]
    let su_vo = v(outp)[su_m - 201, su_m - 2] - v(outn)[su_m - 201, su_m - 2]
    let su_co = 2*mean(su_vo*cos(su_w*su_tt))
    let su_so = 2*mean(su_vo*sin(su_w*su_tt))
    let su_gtr = db(sqrt(su_co^2 + su_so^2)/(2*su_va))
    echo "at vt = $&su_vt V: 1 kHz gain after start-up $&su_gtr dB, at the operating point $&su_gop dB"
    let su_gok = (su_gtr ge 39) & (su_gtr le 41)
    if su_gok = 0
      echo "note: the 1 kHz gain after start-up is not within the gain row (39 to 41 dB)"
      let su_last = 1
    end
  end
  destroy all
  if su_last gt 0
    echo "note: not settled by the end of the run at vt = $&su_vt V"
    let su_t = 1000
  end
  echo "at vt = $&su_vt V: settled after $&su_t ms"
  if su_t gt su_worst
    let su_worst = su_t
  end
  let su_i = su_i + 1
end
let settle_ms = su_worst
let gain_startup_db = su_gtr
let gain_op_db = su_gop
let sum_cm_mv = 1e3*su_sum
echo "settle_ms = $&settle_ms"
echo "gain_startup_db = $&gain_startup_db"
echo "gain_op_db = $&gain_op_db"
echo "sum_cm_mv = $&sum_cm_mv"
.endc
.end
