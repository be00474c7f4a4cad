autotune ac: the channel's cutoff at the locked code and one step either side, DAC as transistors
* Method: cir/cirtri_auto.spice under the channel benches' drive, the code on DC sources at the DAC's
* bit pins (through the DAC's own inverters), the logic's other pins low (replica and SC cell asleep).
* For code = @CODES@ in turn: alterparam, reset, the operating point, .ac from 1 kHz to 200 kHz; fc is
* where the differential gain falls 3 dB below its 1 kHz value (meas ac_fc; it fails where the gain
* does not fall that far below 200 kHz). Prints per code: vt (vdd - v(vtr)), the 1 kHz gain and fc.
.include $ROOT/cir/cirtri_auto.spice
.include $ROOT/bench/lib/drive.spice
.param code = 256
xdut elp eln outp outn iref sc_clk chop dvinv rep_en rst_int park cmp_clk b0 b1 b2 b3 b4 b5 b6 b7 b8 dec
+ vdd 0 cirtri_auto
Vb0 b0 0 {vdd*(code - 2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vb5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vb6 b6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vb7 b7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Vb8 b8 0 {vdd*(floor(code/256) - 2*floor(code/512))}
Vsc sc_clk 0 0
Vch chop 0 0
Vdi dvinv 0 0
Vre rep_en 0 0
Vri rst_int 0 0
Vpk park 0 0
Vcc cmp_clk 0 0
Rdec dec 0 1meg
.control
set num_threads=1
let ac_k = 0
compose ac_codes values @CODES@
let ac_fc = 0
let ac_c = 0
while ac_k lt length(ac_codes)
  let ac_c = ac_codes[ac_k]
  alterparam code = $&ac_c
  reset
  op
  let ac_vt = v(vdd) - v(xdut.vtr)
  let ac_ocm = (v(outp) + v(outn))/2 - v(xdut.vcm)
  echo "point $&ac_k: code $&ac_c vt_v $&ac_vt out_cm_err_v $&ac_ocm"
  destroy all
  ac dec 40 1k 200k
  let ac_fc = -1
  let ac_g = db(v(outp) - v(outn))
  let ac_ref = ac_g[0] - 3
  meas ac ac_fc when ac_g=ac_ref fall=1
  let ac_g1k = ac_g[0]
  echo "point $&ac_k: fc_hz $&ac_fc gain_db $&ac_g1k"
  destroy all
  let ac_k = ac_k + 1
end
.endc
.end
