startup: settling from a 10 us supply ramp with iref present, at the 10 kHz setting and the span's ends
* Row: startup (settle_ms). The known-good state is the operating point at the same corner and vt, and
* it must itself hold each common mode within 50 mV of vcm. The transient starts from all nodes at zero
* (uic) while vdd and the electrodes' common mode ramp from zero in 10 us. Settled: the common modes of
* the channel's outputs, of the preamplifier's outputs and of the biquad's n1 each within 25 mV of
* their known-good values, and the supply current within 5% of its own, from then to the end of the
* 12 ms run (past the row's 10 ms). A run that ends unsettled prints settle_ms = 1000 (a failing figure), says so, and the
* worst vt is the figure.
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
  if (abs(su_cmo - v(xdut.vcm)) gt 0.05) | (abs(su_cmp - v(xdut.vcm)) gt 0.05) | (abs(su_cmn1 - v(xdut.vcm)) gt 0.05)
    echo "ERROR: the operating point at vt = $&su_vt V has a common mode more than 50 mV from vcm"
  end
  destroy all
  alterparam ramp0 = 0
  reset
  save outp outn xdut.pa_p xdut.pa_n $su_n1p $su_n1n i(vdd)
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
  echo "at vt = $&su_vt V, end of run against the operating point: output CM $&su_d1 V, preamp CM $&su_d2 V, n1 CM $&su_d3 V, supply current $&su_d4 (share)"
  let su_t = vecmax(su_bad*time)*1e3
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
echo "settle_ms = $&settle_ms"
.endc
.end
