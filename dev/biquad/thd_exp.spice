* thd_exp: the biquad alone at 0.5 Vpp out, 1 kHz, with its common mode cut from one path at a time
* Experiments on the model's THD gap (note model-thd-gap). The biquad of cir/biquad.spice, wired here
* at the top level so that two paths of the common mode can be cut, one per parameter:
*   kc = 1: every OTA's inputs see only the differential voltage of their net, their common mode held at
*     vcm (ideal sources: inp' = vcm + (v(a) - v(b))/2, inn' = vcm - (v(a) - v(b))/2); kc = 0 wires them
*     directly (the sources then copy the net, and drop only the OTA's input capacitance, a few fF
*     against 20 and 40 pF).
*   kh = 1: the triode gates vg_1..3 (net cmf1) and vg_4 (cmf2) hold their operating-point voltage (1 GOhm
*     from cmo_2 or cmo_4 into 1 F): the CM loops work at DC only; kh = 0 joins them through 1 Ohm.
* MIM capacitors as in the biquad (11 units of C1 and 21 of C2 a side), wire loads as there, vt 0.152 V
* (the tt 10 kHz setting of the model bench), ideal differential drive at vcm. Prints as thd_cm, plus the CM of n1 (cmn1) and the triode gates (vg1: cmf1, vg4: cmf2).
* Set .param kc and kh before including this file (thd_exp*.sp).
.include $ROOT/cir/bdota.spice
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref ib_pre ib1 ib2 ib3 ib4 vcm vdd 0 bias
Vpre ib_pre 0 0.9
Vtune vdd vtune 0.152
Ecm incm 0 vcm 0 1
Vs ds 0 dc 0 sin(0 0.25 1k)
Eip inp incm ds 0 0.5
Ein inn incm ds 0 -0.5
* inputs of each OTA: net pair (a, b) -> (a', b')
B1a i1a 0 V = {kc}*(v(vcm) + (v(inp) - v(inn))/2) + (1 - {kc})*v(inp)
B1b i1b 0 V = {kc}*(v(vcm) - (v(inp) - v(inn))/2) + (1 - {kc})*v(inn)
B2a i2a 0 V = {kc}*(v(vcm) + (v(n1n) - v(n1p))/2) + (1 - {kc})*v(n1n)
B2b i2b 0 V = {kc}*(v(vcm) - (v(n1n) - v(n1p))/2) + (1 - {kc})*v(n1p)
B3a i3a 0 V = {kc}*(v(vcm) + (v(outn) - v(outp))/2) + (1 - {kc})*v(outn)
B3b i3b 0 V = {kc}*(v(vcm) - (v(outn) - v(outp))/2) + (1 - {kc})*v(outp)
B4a i4a 0 V = {kc}*(v(vcm) + (v(n1p) - v(n1n))/2) + (1 - {kc})*v(n1p)
B4b i4b 0 V = {kc}*(v(vcm) - (v(n1p) - v(n1n))/2) + (1 - {kc})*v(n1n)
X1 i1a i1b n1p n1n vtune vcm ib1 cmo1u cmf1 r11 r11 r21 r21 r31 r31 vdd 0 bdota
X2 i2a i2b n1p n1n vtune vcm ib2 cmo2 cmf1 r12 r12 r22 r22 r32 r32 vdd 0 bdota
X3 i3a i3b n1p n1n vtune vcm ib3 cmo3u cmf1 r13 r13 r23 r23 r33 r33 vdd 0 bdota
X4 i4a i4b outp outn vtune vcm ib4 cmo4 cmf2 r14 r14 r24 r24 r34 r34 vdd 0 bdota
Rh1 cmo2 cmf1 {1 + kh*1e9}
Ch1 cmf1 0 {kh + 1e-18}
Rh2 cmo4 cmf2 {1 + kh*1e9}
Ch2 cmf2 0 {kh + 1e-18}
* C1 = 20 pF, C2 = 38 pF a side
XC1p01 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p02 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p03 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p04 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p05 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p06 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p07 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p08 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p09 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p10 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1p11 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n01 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n02 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n03 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n04 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n05 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n06 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n07 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n08 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n09 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n10 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1n11 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2p01 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p02 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p03 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p04 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p05 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p06 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p07 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p08 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p09 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p10 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p11 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p12 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p13 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p14 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p15 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p16 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p17 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p18 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p19 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p20 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2p21 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n01 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n02 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n03 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n04 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n05 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n06 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n07 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n08 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n09 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n10 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n11 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n12 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n13 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n14 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n15 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n16 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n17 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n18 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n19 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n20 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
XC2n21 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.86
* wire loads as in cir/biquad.spice
Cw_n1p n1p 0 40f
Cw_n1n n1n 0 40f
Cw_outp outp 0 40f
Cw_outn outn 0 40f
Cw_vg_123 cmf1 0 30f
Cw_vg_4 cmf2 0 2f
Cw_r11 r11 0 2f
Cw_r21 r21 0 2f
Cw_r31 r31 0 2f
Cw_r12 r12 0 2f
Cw_r22 r22 0 2f
Cw_r32 r32 0 2f
Cw_r13 r13 0 2f
Cw_r23 r23 0 2f
Cw_r33 r33 0 2f
Cw_r14 r14 0 2f
Cw_r24 r24 0 2f
Cw_r34 r34 0 2f
Clp outp 0 2p
Cln outn 0 2p
.control
set num_threads=1
save outp outn n1p n1n cmf1 cmf2
tran 2u 5m 0 2u
linearize outp outn n1p n1n cmf1 cmf2
let tc_n = length(time)
let tc_t = time[tc_n - 1501, tc_n - 2]
let tc_vo = v(outp)[tc_n - 1501, tc_n - 2] - v(outn)[tc_n - 1501, tc_n - 2]
let tc_cm = (v(outp)[tc_n - 1501, tc_n - 2] + v(outn)[tc_n - 1501, tc_n - 2])/2
let tc_cn = (v(n1p)[tc_n - 1501, tc_n - 2] + v(n1n)[tc_n - 1501, tc_n - 2])/2
let tc_v1 = v(n1p)[tc_n - 1501, tc_n - 2] - v(n1n)[tc_n - 1501, tc_n - 2]
let tc_g1 = v(cmf1)[tc_n - 1501, tc_n - 2]
let tc_g4 = v(cmf2)[tc_n - 1501, tc_n - 2]
let tc_w = 2*pi*1e3
foreach k 1 2 3 5
  let tc_a = sqrt((2*mean(tc_vo*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_vo*sin($k*tc_w*tc_t)))^2)
  let tc_b = sqrt((2*mean(tc_v1*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_v1*sin($k*tc_w*tc_t)))^2)
  let tc_c = sqrt((2*mean(tc_cm*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_cm*sin($k*tc_w*tc_t)))^2)
  let tc_d = sqrt((2*mean(tc_cn*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_cn*sin($k*tc_w*tc_t)))^2)
  let tc_e = sqrt((2*mean(tc_g1*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_g1*sin($k*tc_w*tc_t)))^2)
  let tc_f = sqrt((2*mean(tc_g4*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_g4*sin($k*tc_w*tc_t)))^2)
  echo "out_v_h$k = $&tc_a"
  echo "n1_v_h$k = $&tc_b"
  echo "cm_v_h$k = $&tc_c"
  echo "cmn1_v_h$k = $&tc_d"
  echo "vg1_v_h$k = $&tc_e"
  echo "vg4_v_h$k = $&tc_f"
end
.endc
