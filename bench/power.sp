power: supply power from a settled transient, worst over the tuning span
* Row: power (power_uw, at typical). The transient starts at the operating point with the electrodes
* at rest; the mean supply current (iref and Vtune's pin included: both are fed from vdd) is taken over
* 1 to 2 ms, at vt_lo, the middle of the span and vt_hi; the worst is the row's figure (the triode
* current, and the feed-forward copy of it, rise with vt).
.include $ROOT/bench/lib/channel.spice
.control
let pw_k = 0
let pw_vt = 0
let pw_i = 0
let pw_max = 0
let pw_ia = 0
while pw_k lt 3
  let pw_vt = vt_lo + (vt_hi - vt_lo)*pw_k/2
  alterparam vt = $&pw_vt
  reset
  save i(vdd)
  tran 10u 2m 0 10u
  meas tran pw_ia avg i(vdd) from=1m to=2m
  let pw_i = -pw_ia
  destroy all
  let pw_uw = pw_i*vdd_v*1e6
  echo "at vt = $&pw_vt V: $&pw_uw uW"
  if pw_i gt pw_max
    let pw_max = pw_i
  end
  let pw_k = pw_k + 1
end
let power_uw = pw_max*vdd_v*1e6
let idd_ua = pw_max*1e6
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc
.end
