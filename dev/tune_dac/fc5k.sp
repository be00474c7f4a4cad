fc5k: the channel's 10 kHz and 5 kHz settings of vt and the cutoff's slope at each
* Method: bench/lib/fc10k.spice's bisection gives vt10 (10 kHz), a copy for 5 kHz (fc5k.spice here)
* gives vt5; at each, fc is read on a fine grid (400 points a decade, 1 kHz reference) at vt and at
* vt + 1 mV, and the slope is printed in % of fc per mV: an LSB of the tuning DAC in mV times the
* slope is the step in % of the cutoff (design review W7). The whole channel, bench/lib/channel.spice.
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/fc10k.spice
.include $ROOT/dev/tune_dac/fc5k.spice
.control
* fine-grid cutoff at vt = sl_vt and sl_vt + 1 mV; sl_tag names the setting
let sl_n = 0
while sl_n lt 2
  if sl_n eq 0
    let sl_vt = vt10
  else
    let sl_vt = vt5
  end
  let sl_j = 0
  let sl_fa = 0
  let sl_fb = 0
  while sl_j lt 2
    let sl_v = sl_vt + 1e-3*sl_j
    alterparam vt = $&sl_v
    reset
    ac dec 400 1k 30k
    let sl_g = db(v(outp) - v(outn))
    let sl_ref = sl_g[0] - 3
    meas ac sl_fc when sl_g=sl_ref fall=1
    if sl_j eq 0
      let sl_fa = sl_fc
    else
      let sl_fb = sl_fc
    end
    destroy all
    let sl_j = sl_j + 1
  end
  let sl_khz = sl_fa/1e3
  let sl_pct = 100*(sl_fb - sl_fa)/sl_fa
  if sl_n eq 0
    echo "fc10_fine_khz = $&sl_khz"
    echo "slope10_pct_per_mv = $&sl_pct"
  else
    echo "fc5_fine_khz = $&sl_khz"
    echo "slope5_pct_per_mv = $&sl_pct"
  end
  let sl_n = sl_n + 1
end
.endc
.end
