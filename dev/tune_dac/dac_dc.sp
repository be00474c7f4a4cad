dac_dc: tune_dac's vt = vdd - v(vtr) over all 512 codes at DC, its steps, and the step at the settings
* Method: the nine bits are DC sources (0 or vdd) set by alter for each code, one .op a code; ib is an
* ideal 1.0 uA sink, vtr carries 10 pF to vdd and 10 pF to vss (the five bdota's gates). Prints vt at
* code 0 and 511 and at the logic's range (code_min, code_max), the smallest and largest step (LSB =
* mean step), monotonicity (min step > 0), the supply current, the cascode's Vds, and at the 5 kHz and
* 10 kHz settings of the corner (vt and cutoff slope from the fc5k bench, settings.spice) the code, the
* step in mV and in % of fc, and the largest step within 16 codes of each setting in % of fc.
.include $ROOT/dev/tune_dac/settings.spice
.param code_min = 16
.param code_max = 480
.csparam cmin = {code_min}
.csparam cmax = {code_max}
.csparam vdd_v = {vdd}
Vdd vdd 0 {vdd}
Iib ib 0 1u
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 0
Vb8 b8 0 0
Xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 vtr ib vdd 0 tune_dac
Cl1 vtr vdd 10p
Cl2 vtr 0 10p
Btc tc 0 V = temper
.control
set num_threads=1
let vts = vector(512)
let isup = vector(512)
let vdsc = vector(512)
let tdeg = 0
let c = 0
while c lt 512
  let k = 0
  while k lt 9
    let bk = floor(c/(2^k)) - 2*floor(c/(2^(k+1)))
    let bv = bk*vdd_v
    if k eq 0
      alter vb0 dc = $&bv
    end
    if k eq 1
      alter vb1 dc = $&bv
    end
    if k eq 2
      alter vb2 dc = $&bv
    end
    if k eq 3
      alter vb3 dc = $&bv
    end
    if k eq 4
      alter vb4 dc = $&bv
    end
    if k eq 5
      alter vb5 dc = $&bv
    end
    if k eq 6
      alter vb6 dc = $&bv
    end
    if k eq 7
      alter vb7 dc = $&bv
    end
    if k eq 8
      alter vb8 dc = $&bv
    end
    let k = k + 1
  end
  op
  let vts[c] = vdd_v - v(vtr)
  let isup[c] = -i(vdd)
  let vdsc[c] = v(vtr) - v(ib)
  let tdeg = v(tc)
  destroy all
  let c = c + 1
end
* corner: by supply and temperature
let sel = 0
if vdd_v lt 1.7
  if tdeg gt 30
    let sel = 1
  else
    let sel = 2
  end
end
if vdd_v gt 1.9
  if tdeg gt 30
    let sel = 4
  else
    let sel = 3
  end
end
let vt10 = vt10_tt
let vt5 = vt5_tt
let s10 = s10_tt
let s5 = s5_tt
if sel eq 1
  let vt10 = vt10_ss_hot
  let vt5 = vt5_ss_hot
  let s10 = s10_ss_hot
  let s5 = s5_ss_hot
end
if sel eq 2
  let vt10 = vt10_ss_cold
  let vt5 = vt5_ss_cold
  let s10 = s10_ss_cold
  let s5 = s5_ss_cold
end
if sel eq 3
  let vt10 = vt10_ff_cold
  let vt5 = vt5_ff_cold
  let s10 = s10_ff_cold
  let s5 = s5_ff_cold
end
if sel eq 4
  let vt10 = vt10_ff_hot
  let vt5 = vt5_ff_hot
  let s10 = s10_ff_hot
  let s5 = s5_ff_hot
end
* steps
let smin = 1
let smax = -1
let cmin_at = 0
let cmax_at = 0
let c10 = -1
let c5 = -1
let c = 0
while c lt 511
  let st = vts[c+1] - vts[c]
  if st lt smin
    let smin = st
    let cmin_at = c
  end
  if st gt smax
    let smax = st
    let cmax_at = c
  end
  if vts[c] le vt10
    if vts[c+1] gt vt10
      let c10 = c
    end
  end
  if vts[c] le vt5
    if vts[c+1] gt vt5
      let c5 = c
    end
  end
  let c = c + 1
end
let lsb = (vts[511] - vts[0])/511
let vt0 = vts[0]
let vt511 = vts[511]
let vtcmin = vts[cmin]
let vtcmax = vts[cmax]
let lsb_mv = 1e3*lsb
let step_min_mv = 1e3*smin
let step_max_mv = 1e3*smax
let dnl_min_lsb = smin/lsb - 1
let dnl_max_lsb = smax/lsb - 1
let monotonic = 0
if smin gt 0
  let monotonic = 1
end
echo "vt_code0_v = $&vt0"
echo "vt_code511_v = $&vt511"
echo "vt_code_min_v = $&vtcmin"
echo "vt_code_max_v = $&vtcmax"
echo "lsb_mv = $&lsb_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_min_at_code = $&cmin_at"
echo "step_max_mv = $&step_max_mv"
echo "step_max_at_code = $&cmax_at"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
* each bit's weight against 2^k mean LSBs (vt at code 2^k less vt at code 0)
let k = 0
while k lt 9
  let wk = (vts[2^k] - vts[0])/lsb - 2^k
  echo "weight_err_lsb_b$&k = $&wk"
  let k = k + 1
end
if c10 ge 0
  let st10 = 1e3*(vts[c10+1] - vts[c10])
  let p10 = st10*s10
  echo "code_10k = $&c10"
  echo "step_10k_mv = $&st10"
  echo "step_10k_pct_fc = $&p10"
  let wmax = 0
  let c = c10 - 16
  while c le c10 + 16
    if vts[c+1] - vts[c] gt wmax
      let wmax = vts[c+1] - vts[c]
    end
    let c = c + 1
  end
  let pw10 = 1e3*wmax*s10
  echo "step_10k_win_pct_fc = $&pw10"
else
  echo "code_10k = -1"
end
if c5 ge 0
  let st5 = 1e3*(vts[c5+1] - vts[c5])
  let p5 = st5*s5
  echo "code_5k = $&c5"
  echo "step_5k_mv = $&st5"
  echo "step_5k_pct_fc = $&p5"
  let wmax = 0
  let c = c5 - 16
  while c le c5 + 16
    if vts[c+1] - vts[c] gt wmax
      let wmax = vts[c+1] - vts[c]
    end
    let c = c + 1
  end
  let pw5 = 1e3*wmax*s5
  echo "step_5k_win_pct_fc = $&pw5"
else
  echo "code_5k = -1"
end
let i0 = 1e6*isup[0]
let i511 = 1e6*isup[511]
let p0 = i0*vdd_v
let vds_min = vdsc[511]
echo "supply_ua_code0 = $&i0"
echo "supply_ua_code511 = $&i511"
echo "supply_uw_code0 = $&p0"
echo "cascode_vds_code511_v = $&vds_min"
.endc
.end
