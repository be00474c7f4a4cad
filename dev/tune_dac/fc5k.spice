* Sets the cutoff to 5 kHz: bench/lib/fc10k.spice's bisection with 5 kHz as its target (vt within
* vt_lo..vt_hi, 11 steps of an .ac; fc where the differential gain falls 3 dB below its 1 kHz value).
* The meas b5_fc may fail where the gain never falls 3 dB below 200 kHz; it then reads as above
* 5 kHz. Leaves vt5 and prints vt_5k_v and fc5_set_khz, the cutoff reached.
.control
let b5_lo = vt_lo
let b5_hi = vt_hi
let b5_mid = 0
let b5_f = 0
let b5_fc = 0
let vt5 = 0
let b5_k = 0
while b5_k lt 12
  let b5_mid = (b5_lo + b5_hi)/2
  if b5_k eq 11
    let vt5 = b5_mid
  end
  alterparam vt = $&b5_mid
  reset
  ac dec 40 1k 200k
  let b5_fc = 1e9
  let b5_g = db(v(outp) - v(outn))
  let b5_ref = b5_g[0] - 3
  meas ac b5_fc when b5_g=b5_ref fall=1
  let b5_f = b5_fc
  destroy all
  if b5_f gt 5e3
    let b5_hi = b5_mid
  else
    let b5_lo = b5_mid
  end
  let b5_k = b5_k + 1
end
let fc5_set_khz = b5_f/1e3
echo "vt_5k_v = $&vt5"
echo "fc5_set_khz = $&fc5_set_khz"
.endc
