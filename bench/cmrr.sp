cmrr: CMRR at 50 Hz and untrimmed output offset, cutoff set to 10 kHz
* Rows: cmrr (cmrr_db; the lock runs 30 fixed-seed mismatch samples, MIM capacitors included).
* DM gain: 1 V differential at the electrodes (acd = 0.5 each side); CM gain: 1 V common mode on both
* electrodes (acm = 1, acd = 0); both read at the differential output. offset_mv is the differential
* output at the operating point. In the same samples (a review case: three CMFBs on n1 fighting under
* mismatch could switch an OTA off and leave the filter undamped): peak_db, the response's peak above
* its value at 1 kHz, with the cutoff set to 10 kHz; cm_err_mv, the largest distance of the outputs',
* n1's and the preamplifier's common modes from vcm; vsb_rest_max_v, the largest source-body voltage
* of a body-driven device at rest (design review R2: the window leaves 0.4 - 0.25 - 0.125 V for it).
.include $ROOT/bench/lib/channel.spice
.include $ROOT/bench/lib/fc10k.spice
.include $ROOT/bench/lib/probes.spice
.control
let cm_adm = 0
let cm_acm = 0
let offset_mv = 0
let cm_err_mv = 0
let vsb_rest_max_v = 0
let peak_db = 0
op
let offset_mv = (v(outp) - v(outn))*1e3
let cm_e1 = abs((v(outp) + v(outn))/2 - v(xdut.vcm))
let cm_e2 = abs((v($su_n1p) + v($su_n1n))/2 - v(xdut.vcm))
let cm_e3 = abs((v(xdut.pa_p) + v(xdut.pa_n))/2 - v(xdut.vcm))
let cm_err_mv = 1e3*cm_e1
if cm_e2 gt cm_e1
  let cm_err_mv = 1e3*cm_e2
end
if 1e3*cm_e3 gt cm_err_mv
  let cm_err_mv = 1e3*cm_e3
end
foreach cm_b $th_bodies
  let cm_vsb = v(vdd) - v($cm_b)
  if cm_vsb gt vsb_rest_max_v
    let vsb_rest_max_v = cm_vsb
  end
end
destroy all
ac dec 40 1k 100k
let cm_g = db(v(outp) - v(outn))
let peak_db = vecmax(cm_g) - cm_g[0]
destroy all
ac lin 1 50 50
let cm_adm = abs(v(outp) - v(outn))
destroy all
alterparam acd = 0
alterparam acm = 1
reset
ac lin 1 50 50
let cm_acm = abs(v(outp) - v(outn))
destroy all
let cmrr_db = 20*log10(cm_adm/cm_acm)
let adm_db = 20*log10(cm_adm)
let acm_db = 20*log10(cm_acm)
echo "adm_db = $&adm_db"
echo "acm_db = $&acm_db"
echo "cmrr_db = $&cmrr_db"
echo "offset_mv = $&offset_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "vsb_rest_max_v = $&vsb_rest_max_v"
echo "peak_db = $&peak_db"
.endc
.end
