model bdota: one filter OTA alone, biased as in the channel, at vt_1, vt_2 and vt_3
* A deck of the model bench (bench/model/model_bench.py puts the corner's models and cells and the
* parameters mb_vt_1..3 in front of it). Adapted from the design bench dev/bdota small.sp (two-port)
* and hd3.sp (transfer curve). The bias block feeds it as in the channel: 1.0 uA of iref from vdd,
* vcm, and one of its ib outputs (the others held at 0.9 V, where the bias block's header gives their
* current within 0.1%). Inputs and outputs sit at vcm; the outputs are held there by sources, so the
* OTA's own CMFB sees its outputs at vcm as in the channel; loop-break pairs joined as in the biquad.
* At each vt (k = 1, 2, 3) it writes the OTA's two-port in differential voltages, I_outp = gm (v(inp) -
* v(inn))/2 as in the biquad's header, 200 Hz to 100 kHz, 20 points a decade (f, real, imaginary):
*   bd_yin_k   y21 = 2 I(that the OTA pushes into outp) and y11 = 2 I(into inp), per differential input
*              volt, outputs held;
*   bd_yout_k  y22 = 2 I(into outp) and y12 = 2 I(into inp) per differential output volt, inputs held;
* and bd_curve_k: (I(outp) - I(outn))/2 against vd = v(inp) - v(inn), -0.3 to 0.3 V (DC, 25 mV steps:
* ngspice in signoff's HSPICE mode solves every point of a DC sweep by gmin stepping, 0.3 s each here);
* it prints
*   bd_ggate_k         the triode pair's gate transconductance: the current out of outp per volt on
*                      vg (cmo/vg opened by the AC on Vj0), at 10 kHz (S);
*   bd_isink_k         the triode branch's current: what outp's sink draws once vg = vdd turns M1 off;
* and, for the common-mode term (note model-thd-gap): bd_curve_p_k and bd_curve_m_k, the transfer curve
* with the inputs' common mode at vcm + 20 mV and vcm - 20 mV (Vci); bd_cmo_k, v(cmo) against the
* outputs' differential voltage vdo, -0.3 to 0.3 V in 25 mV steps (outputs at vcm +- vdo/2, Vdo); it prints
*   bd_cmo0_k          v(cmo) with the outputs at vcm;
*   bd_cmoa_k          d v(cmo) / d (outputs' common mode) there (Vco +-10 mV, central difference).
* bd_vcm: vcm at vt_2.
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref ibx0 ib1 ibx2 ibx3 ibx4 vcm vdd 0 bias
Vx0 ibx0 0 0.9
Vx2 ibx2 0 0.9
Vx3 ibx3 0 0.9
Vx4 ibx4 0 0.9
Vtune vdd vtune {mb_vt_2}
* differential drive: the DC sweep on Vd, the AC on Vip/Vin
Vd dn 0 dc 0
Vci ic vcm dc 0
Eip ipx ic dn 0 0.5
Ein inx ic dn 0 -0.5
Vip inp ipx dc 0 ac 0
Vin inn inx dc 0 ac 0
Xdut inp inn outp outn vtune vcm ib1 cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd 0 bdota
Vj0 vg cmo dc 0 ac 0
Vj1 ra1 vc1 0
Vj2 ra2 vc2 0
Vj3 ra3 vc3 0
* outputs held at vcm (+ vco +- vdo/2, both 0 but for the CMFB's curve); i(Vop) is the current the OTA pushes into outp
Vco oc vcm dc 0
Vdo dno 0 dc 0
Eop opx oc dno 0 0.5
Eon onx oc dno 0 -0.5
Vop outp opx dc 0 ac 0
Von outn onx dc 0 ac 0
.csparam mb_vt_1 = {mb_vt_1}
.csparam mb_vt_2 = {mb_vt_2}
.csparam mb_vt_3 = {mb_vt_3}
.control
let bd_w = 2*pi*1e4
let bd_v = 0
let bd_x = 0
let bd_c0 = 0
let bd_cp = 0
let bd_vts = vector(3)
let bd_vts[0] = mb_vt_1
let bd_vts[1] = mb_vt_2
let bd_vts[2] = mb_vt_3
op
let bd_v = v(vcm)
echo "bd_vcm = $&bd_v"
destroy all
foreach k 1 2 3
  let bd_x = bd_vts[$k - 1]
  alter Vtune dc = $&bd_x
  * DM input, outputs held: y21 = 2 I(outp) and y11 = 2 I(into inp) per differential input volt
  alter Vip acmag = 0.5
  alter Vin acmag = 0.5
  alter @Vin[acphase] = 180
  ac dec 20 200 100k
  let bd_ya = 2*i(Vop)
  let bd_yb = -2*i(Vip)
  wrdata bd_yin_$k bd_ya bd_yb
  destroy all
  * DM output drive, inputs held: y22 = 2 I(into outp) and y12 = 2 I(into inp) per differential output volt
  alter Vip acmag = 0
  alter Vin acmag = 0
  alter @Vin[acphase] = 0
  alter Vop acmag = 0.5
  alter Von acmag = 0.5
  alter @Von[acphase] = 180
  ac dec 20 200 100k
  let bd_ya = -2*i(Vop)
  let bd_yb = -2*i(Vip)
  wrdata bd_yout_$k bd_ya bd_yb
  destroy all
  alter Vop acmag = 0
  alter Von acmag = 0
  alter @Von[acphase] = 0
  * the triode pair's gate: AC on vg against cmo
  alter Vj0 acmag = 1
  ac lin 1 10k 10k
  let bd_v = -real(i(Vop)/(v(vg) - v(cmo)))
  echo "bd_ggate_$k = $&bd_v"
  destroy all
  alter Vj0 acmag = 0
  * the triode branch's current: vg at vdd turns M1, M2 off; outp's sink then draws it from Vop
  op
  let bd_x = v(vdd) - v(cmo)
  destroy all
  alter Vj0 dc = $&bd_x
  op
  let bd_v = -i(Vop)
  echo "bd_isink_$k = $&bd_v"
  destroy all
  alter Vj0 dc = 0
  * DC transfer curve, then with the inputs' common mode 20 mV up and down
  dc Vd -0.3 0.3 0.025
  wrdata bd_curve_$k (i(Vop) - i(Von))/2
  destroy all
  alter Vci dc = 0.02
  dc Vd -0.3 0.3 0.025
  wrdata bd_curve_p_$k (i(Vop) - i(Von))/2
  destroy all
  alter Vci dc = -0.02
  dc Vd -0.3 0.3 0.025
  wrdata bd_curve_m_$k (i(Vop) - i(Von))/2
  destroy all
  alter Vci dc = 0
  * the CMFB: v(cmo) at the outputs' rest, its slope in their common mode, its curve in their difference
  op
  let bd_v = v(cmo)
  echo "bd_cmo0_$k = $&bd_v"
  destroy all
  alter Vco dc = 0.01
  op
  let bd_cp = v(cmo)
  destroy all
  alter Vco dc = -0.01
  op
  let bd_c0 = v(cmo)
  destroy all
  alter Vco dc = 0
  let bd_v = (bd_cp - bd_c0)/0.02
  echo "bd_cmoa_$k = $&bd_v"
  dc Vdo -0.3 0.3 0.025
  wrdata bd_cmo_$k v(cmo)
  destroy all
end
.endc
.end
