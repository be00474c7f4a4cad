biquad_ac: biquad with the bias block; vt bisected to fc = 10 kHz; gain, fc, peaking, CM levels, current
.include $ROOT/cir/biquad.spice
.param vt = 0.16
Vdd vdd 0 {vdd}
* the biquad on its own supply source, to read its current (ib diodes included)
Vddf vddf 0 {vdd}
Iref vdd iref 1u
Vpre ib_pre 0 0.9
Xbias iref ib_pre ib1 ib2 ib3 ib4 vcm vdd 0 bias
Vtune vddf vtune {vt}
* differential input around vcm (the preamp's outputs sit at vcm)
Ecm incm 0 vcm 0 1
Vip inp incm dc 0 ac 0.5
Vin inn incm dc 0 ac 0.5 180
Xq inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 vddf 0 biquad
* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
* bisection on vt (fc rises with vt, gm ~ Vsd); bounds kept in shell variables, which outlive plots
set lo = 0.02
set hi = 0.6
let k = 0
while k < 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vt = $mid
  reset
  ac dec 40 100 100k
  let hh = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let hm = hh - hh[0] + 3.0103
  meas ac fcx when hm=0 fall=1
  if fcx > 10e3
    set hi = $mid
  else
    set lo = $mid
  end
  let k = k + 1
end
let vtf = ($lo + $hi)/2
set vtf = "$&vtf"
alterparam vt = $vtf
reset
op
let vocm = (v(outp)+v(outn))/2
let n1cm = (v(xq.xo.n1p)+v(xq.xo.n1n))/2
let vcmv = v(vcm)
let docm_mv = (vocm - vcmv)*1e3
let dn1_mv = (n1cm - vcmv)*1e3
let iq_ua = -i(Vddf)*1e6
let vd_ofs_mv = (v(outp)-v(outn))*1e3
echo "vt_v = $vtf"
echo "vcm_v = $&vcmv"
echo "out_cm_minus_vcm_mv = $&docm_mv"
echo "n1_cm_minus_vcm_mv = $&dn1_mv"
echo "out_offset_mv = $&vd_ofs_mv"
echo "biquad_idd_ua = $&iq_ua"
* each OTA: body nodes below vdd (contract: 0.25 V +- 25 mV), triode drains against vtune, gates
let k = 1
while k < 5
  set kk = "$&k"
  let bpk = v(vddf) - v(xq.xo.x{$kk}.bp)
  let bnk = v(vddf) - v(xq.xo.x{$kk}.bn)
  let d1k = (v(xq.xo.x{$kk}.d1) - v(vtune))*1e3
  let d2k = (v(xq.xo.x{$kk}.d2) - v(vtune))*1e3
  echo "bp_below_vdd_{$kk} = $&bpk"
  echo "bn_below_vdd_{$kk} = $&bnk"
  echo "d1_minus_vtune_mv_{$kk} = $&d1k"
  echo "d2_minus_vtune_mv_{$kk} = $&d2k"
  let k = k + 1
end
let vg123 = v(xq.cmf1)
let vg4 = v(xq.cmf2)
echo "vg_123 = $&vg123"
echo "vg_4 = $&vg4"
ac dec 40 10 1meg
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hdb = db(h)
let h10 = hdb[0]
meas ac gain_1k_db find hdb at=1e3
let hn = hdb - h10 + 3.0103
meas ac fc when hn=0 fall=1
meas ac hmax max hdb
let peak_db = hmax - h10
let fc_khz = fc/1e3
echo "gain_10hz_db = $&h10"
echo "gain_1k_db = $&gain_1k_db"
echo "fc_khz = $&fc_khz"
echo "peaking_db = $&peak_db"
wrdata biquad_ac.txt hdb
.endc
.end
