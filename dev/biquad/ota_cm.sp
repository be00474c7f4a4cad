ota_cm: one bdota alone at DC, tt 10 kHz setting (vt 0.152 V): what its CMFB makes of a differential output, what input CM does to gm
* Experiment on the model's THD gap (note model-thd-gap). Biased as bench/model/bdota.sp (the bias block's
* iref, vcm and one ib; loop-break pairs joined, vg = cmo), outputs held by sources at
* vcm + vco +- vdo/2, inputs at vcm + vci +- vd/2. Prints
*   oc_a1       d v(cmo)/d vco at vdo = 0 (central difference, +-10 mV);
*   oc_e_p, oc_e_m   the output CM error the CMFB settles at with vdo = +-0.25 V: -(cmo(vdo) - cmo(0))/oc_a1;
*   oc_kq       (oc_e_p + oc_e_m)/2/0.25^2: e = kq vdo^2 (1/V);
*   oc_gm0, oc_gmp, oc_gmm   gm at vd = 0 (+-25 mV) with vci = 0, +20 mV, -20 mV; oc_kc = (gmp - gmm)/(0.04 gm0) (1/V);
*   oc_g1_0, oc_g1_p, oc_g1_m  the same for the current's mean slope over +-0.25 V; oc_kc1 from them.
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref ibx0 ib1 ibx2 ibx3 ibx4 vcm vdd 0 bias
Vx0 ibx0 0 0.9
Vx2 ibx2 0 0.9
Vx3 ibx3 0 0.9
Vx4 ibx4 0 0.9
Vtune vdd vtune 0.152
Vci ic vcm dc 0
Vd dn 0 dc 0
Eip inp ic dn 0 0.5
Ein inn ic dn 0 -0.5
Xdut inp inn outp outn vtune vcm ib1 cmo cmo ra1 ra1 ra2 ra2 ra3 ra3 vdd 0 bdota
Vco oc vcm dc 0
Vdo dno 0 dc 0
Eop opx oc dno 0 0.5
Eon onx oc dno 0 -0.5
Vop outp opx dc 0
Von outn onx dc 0
.control
set num_threads=1
let oc_c0 = 0
let oc_cp = 0
let oc_cm = 0
let oc_a1 = 0
let oc_ep = 0
let oc_em = 0
let oc_kq = 0
let oc_g = 0
let oc_g1 = 0
op
let oc_c0 = v(cmo)
destroy all
alter Vco dc = 0.01
op
let oc_cp = v(cmo)
destroy all
alter Vco dc = -0.01
op
let oc_cm = v(cmo)
destroy all
alter Vco dc = 0
let oc_a1 = (oc_cp - oc_cm)/0.02
echo "oc_a1 = $&oc_a1"
dc Vdo -0.3 0.3 0.025
let oc_ep = -(v(cmo)[22] - oc_c0)/oc_a1
let oc_em = -(v(cmo)[2] - oc_c0)/oc_a1
let oc_kq = (oc_ep + oc_em)/2/0.0625
echo "oc_e_p = $&oc_ep"
echo "oc_e_m = $&oc_em"
echo "oc_kq = $&oc_kq"
destroy all
foreach c 0 0.02 -0.02
  alter Vci dc = $c
  dc Vd -0.3 0.3 0.025
  let oc_g = ((i(Vop)[13] - i(Von)[13]) - (i(Vop)[11] - i(Von)[11]))/2/0.05
  let oc_g1 = ((i(Vop)[22] - i(Von)[22]) - (i(Vop)[2] - i(Von)[2]))/2/0.5
  echo "oc_gm_$c = $&oc_g"
  echo "oc_g1_$c = $&oc_g1"
  destroy all
end
.endc
.end
