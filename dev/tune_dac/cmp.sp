cmp: tune_cmp's decisions on small differential inputs at two input common modes, clk at 1 MHz
* Method: inp = cm + d/2, inn = cm - d/2, each through 10 kOhm with 1 pF at the pin (an integrator's
* output standing for the source, so that kickback shows). d steps -20 mV (to start the latch low), then
* +0.5, -0.5, +2, -2, +20, -20 mV, two clock periods each (rising edges at 0.5 us + k us). out is
* sampled 450 ns after each edge (half a period less 50 ns) and compared with sign(d): errors counts
* the wrong ones. The delay from each segment's first edge to out crossing vdd/2 (it toggles there)
* gives the largest decision delay; kick_mv is the largest excursion of v(inp) - v(inn) from d while clk
* is high (the decision and after; d itself moves only while clk is low). Supply current averaged over 0.2 us windows in each static phase (clk low: precharged; clk high,
* decided) of the last period gives the static power. The run repeats for each cm in cms (alterparam).
* Time step at most 50 ps: with tran's default (1 ns here) the latch's regeneration is integrated
* unstably and small inputs came out wrong at cm = 0.6 V (doc/notes/tune-cmp-time-step.md).
* The new bench is bench/tune_cmp.sp (one cm a run, the corner's).
.param cm = 0.6
.param dstep = 0
.csparam vdd_v = {vdd}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
Vcm cm 0 {cm}
Vd d 0 pwl(0 -0.02 1.000u -0.02 1.002u 0.0005 3.000u 0.0005 3.002u -0.0005 5.000u -0.0005 5.002u 0.002 7.000u 0.002 7.002u -0.002 9.000u -0.002 9.002u 0.02 11.000u 0.02 11.002u -0.02)
Ep ep cm d 0 0.5
En en cm d 0 -0.5
Rp ep inp 10k
Rn en inn 10k
Cp inp 0 1p
Cn inn 0 1p
Xdut inp inn clk out vdd 0 tune_cmp
.control
set num_threads=1
let vh = vdd_v/2
let cms = vector(4)
let cms[0] = 0.5
let cms[1] = 0.6
let cms[2] = 1.2
let cms[3] = 1.3
let j = 0
while j lt 4
  let cmj = cms[j]
  alterparam cm = $&cmj
  reset
  tran 1n 13.0u 0 50p
  let nerr = 0
  let dmax = 0
  meas tran o10 find v(out) at=1.950u
  let ok = (o10 gt vdd_v/2) eq 1
  if ok eq 0
    let nerr = nerr + 1
  end
  meas tran o11 find v(out) at=2.950u
  let ok = (o11 gt vdd_v/2) eq 1
  if ok eq 0
    let nerr = nerr + 1
  end
  let dly1 = 1
  meas tran dly1 trig v(clk) val=vh rise=1 td=1.400u targ v(out) val=vh rise=1 td=1.400u
  if dly1 gt dmax
    let dmax = dly1
  end
  meas tran o20 find v(out) at=3.950u
  let ok = (o20 gt vdd_v/2) eq 0
  if ok eq 0
    let nerr = nerr + 1
  end
  meas tran o21 find v(out) at=4.950u
  let ok = (o21 gt vdd_v/2) eq 0
  if ok eq 0
    let nerr = nerr + 1
  end
  let dly2 = 1
  meas tran dly2 trig v(clk) val=vh rise=1 td=3.400u targ v(out) val=vh fall=1 td=3.400u
  if dly2 gt dmax
    let dmax = dly2
  end
  meas tran o30 find v(out) at=5.950u
  let ok = (o30 gt vdd_v/2) eq 1
  if ok eq 0
    let nerr = nerr + 1
  end
  meas tran o31 find v(out) at=6.950u
  let ok = (o31 gt vdd_v/2) eq 1
  if ok eq 0
    let nerr = nerr + 1
  end
  let dly3 = 1
  meas tran dly3 trig v(clk) val=vh rise=1 td=5.400u targ v(out) val=vh rise=1 td=5.400u
  if dly3 gt dmax
    let dmax = dly3
  end
  meas tran o40 find v(out) at=7.950u
  let ok = (o40 gt vdd_v/2) eq 0
  if ok eq 0
    let nerr = nerr + 1
  end
  meas tran o41 find v(out) at=8.950u
  let ok = (o41 gt vdd_v/2) eq 0
  if ok eq 0
    let nerr = nerr + 1
  end
  let dly4 = 1
  meas tran dly4 trig v(clk) val=vh rise=1 td=7.400u targ v(out) val=vh fall=1 td=7.400u
  if dly4 gt dmax
    let dmax = dly4
  end
  meas tran o50 find v(out) at=9.950u
  let ok = (o50 gt vdd_v/2) eq 1
  if ok eq 0
    let nerr = nerr + 1
  end
  meas tran o51 find v(out) at=10.950u
  let ok = (o51 gt vdd_v/2) eq 1
  if ok eq 0
    let nerr = nerr + 1
  end
  let dly5 = 1
  meas tran dly5 trig v(clk) val=vh rise=1 td=9.400u targ v(out) val=vh rise=1 td=9.400u
  if dly5 gt dmax
    let dmax = dly5
  end
  meas tran o60 find v(out) at=11.950u
  let ok = (o60 gt vdd_v/2) eq 0
  if ok eq 0
    let nerr = nerr + 1
  end
  meas tran o61 find v(out) at=12.950u
  let ok = (o61 gt vdd_v/2) eq 0
  if ok eq 0
    let nerr = nerr + 1
  end
  let dly6 = 1
  meas tran dly6 trig v(clk) val=vh rise=1 td=11.400u targ v(out) val=vh fall=1 td=11.400u
  if dly6 gt dmax
    let dmax = dly6
  end
  let kick = 1e3*vecmax(abs(v(inp) - v(inn) - v(d))*(v(clk) gt vh))
  meas tran ilow avg i(vdd) from=12.250u to=12.450u
  meas tran ihigh avg i(vdd) from=12.750u to=12.950u
  meas tran iper avg i(vdd) from=11.000u to=12.000u
  let pst = -1e6*vdd_v*ilow
  if -1e6*vdd_v*ihigh gt pst
    let pst = -1e6*vdd_v*ihigh
  end
  let pdyn = -1e6*vdd_v*iper
  let dns = 1e9*dmax
  let cmmv = floor(1000*cmj + 0.5)
  echo "errors_cm$&cmmv = $&nerr"
  echo "delay_max_ns_cm$&cmmv = $&dns"
  echo "kick_mv_cm$&cmmv = $&kick"
  echo "static_uw_cm$&cmmv = $&pst"
  echo "avg_uw_1mhz_cm$&cmmv = $&pdyn"
  destroy all
  let j = j + 1
end
.endc
.end
