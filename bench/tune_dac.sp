tune_dac: vt over every code at DC

* bits as DC sources, ib drawn by an ideal 1.0 uA sink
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

* the five bdota vtune gates and the vtr route
Cl1 vtr vdd 10p
Cl2 vtr 0 10p

.control
set num_threads=1
let vts = vector(512)
let isup = vector(512)
let c = 0
while c lt 512
  * set the nine bits of code c
  let b = floor(c/1) - 2*floor(c/2)
  let bv = b*vdd_v
  alter vb0 dc = $&bv
  let b = floor(c/2) - 2*floor(c/4)
  let bv = b*vdd_v
  alter vb1 dc = $&bv
  let b = floor(c/4) - 2*floor(c/8)
  let bv = b*vdd_v
  alter vb2 dc = $&bv
  let b = floor(c/8) - 2*floor(c/16)
  let bv = b*vdd_v
  alter vb3 dc = $&bv
  let b = floor(c/16) - 2*floor(c/32)
  let bv = b*vdd_v
  alter vb4 dc = $&bv
  let b = floor(c/32) - 2*floor(c/64)
  let bv = b*vdd_v
  alter vb5 dc = $&bv
  let b = floor(c/64) - 2*floor(c/128)
  let bv = b*vdd_v
  alter vb6 dc = $&bv
  let b = floor(c/128) - 2*floor(c/256)
  let bv = b*vdd_v
  alter vb7 dc = $&bv
  let b = floor(c/256) - 2*floor(c/512)
  let bv = b*vdd_v
  alter vb8 dc = $&bv
  op
  let vts[c] = vdd_v - v(vtr)
  let isup[c] = -i(vdd)
  destroy all
  let c = c + 1
end

* steps between neighbouring codes
let steps = vts[1,511] - vts[0,510]
let dac_step_max_mv = 1e3*vecmax(steps)
let dac_step_min_mv = 1e3*vecmin(steps)
let dac_lsb_mv = 1e3*(vts[511] - vts[0])/511
let dac_monotonic = vecmin(steps) gt 0
let dac_vt0_v = vts[0]
let dac_vt256_v = vts[256]
let dac_vt511_v = vts[511]
let dac_i_max_ua = 1e6*vecmax(isup)
let dac_i_min_ua = 1e6*vecmin(isup)
echo "dac_vt0_v = $&dac_vt0_v"
echo "dac_vt256_v = $&dac_vt256_v"
echo "dac_vt511_v = $&dac_vt511_v"
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_i_max_ua = $&dac_i_max_ua"
echo "dac_i_min_ua = $&dac_i_min_ua"
.endc
.end
