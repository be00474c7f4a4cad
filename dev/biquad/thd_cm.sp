thd_cm: the biquad alone at 0.5 Vpp differential out, 1 kHz: harmonics of out and n1, and the output's common mode
* Experiment behind the model's THD record (model/README.md, Distortion): with an ideal differential
* drive at vcm and vt at the tt 10 kHz setting of the model bench (0.152 V), does the biquad alone give
* the channel's THD, and what rides on the outputs' common mode? Prints out_v_hK, n1_v_hK (harmonic K
* of the differential out and n1) and cm_v_hK (of the outputs' common mode), K = 1, 2, 3, 5, over the
* last 3 ms of a 5 ms transient.
.include $ROOT/cir/biquad.spice
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref ib_pre ib1 ib2 ib3 ib4 vcm vdd 0 bias
Vpre ib_pre 0 0.9
Vtune vdd vtune 0.152
Ecm incm 0 vcm 0 1
Vs ds 0 dc 0 sin(0 0.25 1k)
Eip inp incm ds 0 0.5
Ein inn incm ds 0 -0.5
Xq inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 vdd 0 biquad
Clp outp 0 2p
Cln outn 0 2p
.control
set num_threads=1
save outp outn xq.xo.n1p xq.xo.n1n
tran 2u 5m 0 2u
linearize outp outn xq.xo.n1p xq.xo.n1n
let tc_n = length(time)
let tc_t = time[tc_n - 1501, tc_n - 2]
let tc_vo = v(outp)[tc_n - 1501, tc_n - 2] - v(outn)[tc_n - 1501, tc_n - 2]
let tc_cm = (v(outp)[tc_n - 1501, tc_n - 2] + v(outn)[tc_n - 1501, tc_n - 2])/2
let tc_v1 = v(xq.xo.n1p)[tc_n - 1501, tc_n - 2] - v(xq.xo.n1n)[tc_n - 1501, tc_n - 2]
let tc_w = 2*pi*1e3
foreach k 1 2 3 5
  let tc_a = sqrt((2*mean(tc_vo*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_vo*sin($k*tc_w*tc_t)))^2)
  let tc_b = sqrt((2*mean(tc_v1*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_v1*sin($k*tc_w*tc_t)))^2)
  let tc_c = sqrt((2*mean(tc_cm*cos($k*tc_w*tc_t)))^2 + (2*mean(tc_cm*sin($k*tc_w*tc_t)))^2)
  echo "out_v_h$k = $&tc_a"
  echo "n1_v_h$k = $&tc_b"
  echo "cm_v_h$k = $&tc_c"
end
.endc
.end
