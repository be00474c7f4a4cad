tune: -3 dB frequency over the Vtune span, vt_lo to vt_hi in six equal steps
* Rows: tune_low (fc_min_khz), tune_high (fc_max_khz). fc is where the differential gain falls 3 dB
* below its value at 100 Hz. Every point must leave a working filter (design review R1): a point whose
* output common mode, or the preamplifier's, lies more than 50 mV from vcm, or whose passband gain is
* under 30 dB, or whose fc can't be found below 1 MHz, fails the run with an ERROR line.
* Each point's response (dB against frequency) is appended to tune_response.txt in the run's folder,
* in the order of the point lines, for the datasheet's plot (tools/plots.py); no bench reads it.
.include $ROOT/bench/lib/channel.spice
.control
set wr_singlescale
set appendwrite
let tu_n = 7
let tu_k = 0
let tu_vt = 0
let tu_fmin = 1e12
let tu_fmax = 0
let tu_cmmax = 0
let tu_c1 = 0
let tu_c2 = 0
let tu_f = 0
let tu_g = 0
let tu_fc = 0
let tu_g100 = 0
while tu_k lt tu_n
  let tu_vt = vt_lo + (vt_hi - vt_lo)*tu_k/(tu_n - 1)
  alterparam vt = $&tu_vt
  reset
  op
  let tu_c1 = abs((v(outp) + v(outn))/2 - v(xdut.vcm))
  let tu_c2 = abs((v(xdut.pa_p) + v(xdut.pa_n))/2 - v(xdut.vcm))
  if tu_c1 gt tu_cmmax
    let tu_cmmax = tu_c1
  end
  if tu_c2 gt tu_cmmax
    let tu_cmmax = tu_c2
  end
  destroy all
  ac dec 40 100 1e6
  let tu_fc = -1
  let tu_gd = db(v(outp) - v(outn))
  let tu_ref = tu_gd[0] - 3
  meas ac tu_fc when tu_gd=tu_ref fall=1
  let tu_f = tu_fc
  let tu_g100 = tu_gd[0]
  wrdata tune_response.txt tu_gd
  destroy all
  echo "point vt = $&tu_vt V: fc = $&tu_f Hz, passband $&tu_g100 dB, worst CM error so far $&tu_cmmax V"
  if tu_f lt 0
    echo "ERROR: no -3 dB point below 1 MHz at vt = $&tu_vt V"
  end
  if tu_g100 lt 30
    echo "ERROR: passband gain under 30 dB at vt = $&tu_vt V: the filter is not working there"
  end
  if tu_f lt tu_fmin
    let tu_fmin = tu_f
  end
  if tu_f gt tu_fmax
    let tu_fmax = tu_f
  end
  let tu_k = tu_k + 1
end
let fc_min_khz = tu_fmin/1e3
let fc_max_khz = tu_fmax/1e3
let cm_err_max_mv = tu_cmmax*1e3
echo "fc_min_khz = $&fc_min_khz"
echo "fc_max_khz = $&fc_max_khz"
echo "cm_err_max_mv = $&cm_err_max_mv"
if tu_cmmax gt 0.05
  echo "ERROR: an output common mode lies more than 50 mV from vcm within the span"
end
.endc
.end
