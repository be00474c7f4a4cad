* Sets the cutoff to 10 kHz: bisection on vt within the span (vt_lo..vt_hi), 11 steps of an .ac.
* fc is where the differential gain falls 3 dB below its value at 1 kHz (the meas bs_fc may fail where
* the gain never falls 3 dB below 200 kHz; it then reads as above 10 kHz). Leaves the circuit altered to
* the result, vt10, and prints fc_set_khz, the cutoff reached: where 10 kHz lies outside what the span
* reaches, the bisection ends at the nearer end of the span and fc_set_khz says so.
* Vectors made before any analysis live in the const plot and survive 'destroy all'.
.control
let bs_lo = vt_lo
let bs_hi = vt_hi
let bs_mid = 0
let bs_f = 0
let bs_fc = 0
let vt10 = 0
let bs_k = 0
while bs_k lt 12
  if bs_k lt 11
    let bs_mid = (bs_lo + bs_hi)/2
  else
    let bs_mid = (bs_lo + bs_hi)/2
    let vt10 = bs_mid
  end
  alterparam vt = $&bs_mid
  reset
  ac dec 40 1k 200k
  let bs_fc = 1e9
  let bs_g = db(v(outp) - v(outn))
  let bs_ref = bs_g[0] - 3
  meas ac bs_fc when bs_g=bs_ref fall=1
  let bs_f = bs_fc
  destroy all
  if bs_f gt 10e3
    let bs_hi = bs_mid
  else
    let bs_lo = bs_mid
  end
  let bs_k = bs_k + 1
end
let fc_set_khz = bs_f/1e3
echo "vt_10k_v = $&vt10"
echo "fc_set_khz = $&fc_set_khz"
.endc
