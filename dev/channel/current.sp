current: supply current of each block of the channel at the 10 kHz setting and the span's ends
* The channel built from its blocks (as cir/cirtri.spice joins them), each block's vdd through its
* own 0 V source, so each block's draw can be read against the Cirtri architecture's budgets (Budgets).
* A block's figure includes its own ib diode current (1 uA, which flows out through the bias block's
* sink); the bias block's figure is what its vdd pin draws, and iref is counted apart.
.include $ROOT/cir/cirtri.spice
.include $ROOT/bench/lib/drive.spice
Vab vdd vdd_b dc 0
Vap vdd vdd_p dc 0
Vaq vdd vdd_q dc 0
xbias iref ib_pre ib_f1 ib_f2 ib_f3 ib_f4 vcm vdd_b 0 bias
xpre elp eln pa_p pa_n vcm ib_pre vdd_p 0 preamp
xbq pa_p pa_n outp outn vtune vcm ib_f1 ib_f2 ib_f3 ib_f4 vdd_q 0 biquad
.include $ROOT/bench/lib/fc10k.spice
.control
let cu_i = 0
let cu_vt = 0
while cu_i lt 3
  if cu_i eq 0
    let cu_vt = vt_lo
  end
  if cu_i eq 1
    let cu_vt = vt10
  end
  if cu_i eq 2
    let cu_vt = vt_hi
  end
  alterparam vt = $&cu_vt
  reset
  op
  let cu_b = i(vab)*1e6
  let cu_p = i(vap)*1e6
  let cu_q = i(vaq)*1e6
  let cu_t = -i(vdd)*1e6
  echo "at vt = $&cu_vt V: preamp $&cu_p uA, biquad $&cu_q uA, bias $&cu_b uA (without iref), total from vdd $&cu_t uA (iref included)"
  destroy all
  let cu_i = cu_i + 1
end
.endc
.end
