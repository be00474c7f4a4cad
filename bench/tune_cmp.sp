tune_cmp: decisions on a ladder of small inputs, delay, supply current, clk at 1 MHz
* Cirtri auto mode's comparator (cir/tune_cmp.spice), one input common mode a run: the corner's vcm
* less 0.15 V (the integrator's outputs), vcm chosen from vdd and temper (0.90 V tt, 0.70 ss_hot,
* 0.60 ss_cold, 1.12 ff_cold, 1.22 ff_hot). inp = cm + d/2, inn = cm - d/2, each through 10 kOhm with
* 1 pF at the pin (the integrator's outputs), so kickback shows.
* clk rises at 1 us + k us (k = 0..34), high 0.5 us; d moves 0.4 us before each rising edge (precharge).
* Edge 0: +100 mV. Then for each |d| of the ladder 0.05 0.1 0.2 0.5 1 2 5 20 mV: -100 mV, +|d|,
* +100 mV, -|d| (each test preceded by a large opposite input, so a stuck or slow latch shows).
* Edges 33, 34: +100 then -100 mV, for the static currents in both output states.
* A decision is wrong if out (vs vdd/2) at 490 ns (clk still high) or at 950 ns (held through the
* precharge) disagrees with sign(d). cmp_errors: wrong ladder decisions (16 of them); cmp_preset_errors:
* wrong 100 mV ones. cmp_min_mv: the smallest |d| at and above which every ladder decision of both
* polarities is right (1000 if even 20 mV fails). cmp_delay_ns: the largest delay, clk at vdd/2 to out
* at vdd/2 (interpolated between time points), over every decision that toggles out (1000 if none).
* Supply current from integ(): cmp_i_static_lo_na (clk low, 0.65 to 0.95 us after the edge) and
* cmp_i_static_hi_na (clk high after the decision, 0.1 to 0.45 us), each the larger of edges 33 and
* 34; cmp_i_avg_ua over the 32 ladder periods (edges 1 to 33). cmp_kick_mv: the largest excursion of
* v(inp) - v(inn) from d while clk is high. No meas: every figure comes from vector arithmetic on
* time points that exist, so nothing can fail and leave an old value.
* Each edge's states and delay are echoed on a line of its own (no '=', so not a figure).
* Time step: at most 50 ps. With 1 ns steps the latch's regeneration (time constant ~0.2 ns) is
* integrated unstably and small decisions come out wrong (doc/notes/tune-cmp-time-step.md).
.csparam vdd_v = {vdd}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
Bcm cmi 0 V = ({vdd} < 1.7 ? (temper > 30 ? 0.70 : 0.60) : ({vdd} > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.90)) - 0.15
Vd d 0 pwl(
+ 0u 0.1 1.6u 0.1 1.602u -0.1 2.6u -0.1 2.602u 5e-05 3.6u 5e-05 3.602u 0.1 4.6u 0.1 4.602u -5e-05
+ 5.6u -5e-05 5.602u -0.1 6.6u -0.1 6.602u 0.0001 7.6u 0.0001 7.602u 0.1 8.6u 0.1 8.602u -0.0001
+ 9.6u -0.0001 9.602u -0.1 10.6u -0.1 10.602u 0.0002 11.6u 0.0002 11.602u 0.1 12.6u 0.1
+ 12.602u -0.0002 13.6u -0.0002 13.602u -0.1 14.6u -0.1 14.602u 0.0005 15.6u 0.0005 15.602u 0.1
+ 16.6u 0.1 16.602u -0.0005 17.6u -0.0005 17.602u -0.1 18.6u -0.1 18.602u 0.001 19.6u 0.001
+ 19.602u 0.1 20.6u 0.1 20.602u -0.001 21.6u -0.001 21.602u -0.1 22.6u -0.1 22.602u 0.002
+ 23.6u 0.002 23.602u 0.1 24.6u 0.1 24.602u -0.002 25.6u -0.002 25.602u -0.1 26.6u -0.1
+ 26.602u 0.005 27.6u 0.005 27.602u 0.1 28.6u 0.1 28.602u -0.005 29.6u -0.005 29.602u -0.1
+ 30.6u -0.1 30.602u 0.02 31.6u 0.02 31.602u 0.1 32.6u 0.1 32.602u -0.02 33.6u -0.02 33.602u 0.1
+ 34.6u 0.1 34.602u -0.1
+ )
Bp ep 0 V = v(cmi) + 0.5*v(d)
Bn en 0 V = v(cmi) - 0.5*v(d)
Rp ep inp 10k
Rn en inn 10k
Cp inp 0 1p
Cn inn 0 1p
Xdut inp inn clk out vdd 0 tune_cmp
.control
set num_threads=1
save v(clk) v(out) v(inp) v(inn) v(d) v(cmi) i(vdd)
tran 50p 36u 0 50p
let vh = vdd_v/2
let t = time
let so = v(out) gt vh
let qs = integ(-i(vdd))
let kick = 1e3*vecmax(abs(v(inp) - v(inn) - v(d))*(v(clk) gt vh))
let cmv = v(cmi)[0]
compose ladder values 0.05 0.1 0.2 0.5 1 2 5 20
let rungok = unitvec(8)
let nerr = 0
let nperr = 0
let ntog = 0
let dmax = 0
let ilo = -1
let ihi = -1
let k = 0
while k lt 35
  let te = 1e-6*(1 + k)
  let r = k - 1 - 4*floor((k - 1)/4)
  let inl = (k ge 1)*(k le 32)
  let isladder = inl*((r eq 1) + (r eq 3))
* the sign of d: +100 mV at edges 0 and 33, and within each group of four -100, +|d|, +100, -|d| mV
  let ex = (k eq 0) + (k eq 33) + inl*((r eq 1) + (r eq 2))
* state before the edge, at 490 ns and at 950 ns: the last time point at or before each instant
  let tl = vecmax(t*(t le (te - 1e-8)))
  let sb = mean(so*(t eq tl))/mean(t eq tl)
  let tl = vecmax(t*(t le (te + 4.9e-7)))
  let s1 = mean(so*(t eq tl))/mean(t eq tl)
  let tl = vecmax(t*(t le (te + 9.5e-7)))
  let s2 = mean(so*(t eq tl))/mean(t eq tl)
  let bad = ((abs(s1 - ex) gt 0.5) + (abs(s2 - ex) gt 0.5)) gt 0
  if isladder gt 0
    let nerr = nerr + bad
    if bad gt 0
      let irung = floor((k - 1)/4)
      let rungok[irung] = 0
    end
  else
    let nperr = nperr + bad
  end
* delay where out toggled: first time point after the edge with the new state, the last one before it
  let dlns = 0
  if abs(s2 - sb) gt 0.5
    let msk = (t ge te)*(t le (te + 9.5e-7))*(abs(so - sb) gt 0.5)
    let tc = vecmin(t*msk + (1 - msk))
    let tb = vecmax(t*(t lt tc))
    let yc = mean(v(out)*(t eq tc))/mean(t eq tc)
    let yb = mean(v(out)*(t eq tb))/mean(t eq tb)
    let tx = tb + (tc - tb)*(vh - yb)/(yc - yb)
    let dl = tx - (te + 5e-10)
    let dlns = 1e9*dl
    if dl gt dmax
      let dmax = dl
    end
    let ntog = ntog + 1
  end
* static currents, edges 33 and 34: average of -i(vdd) over each window from its integral
  if k ge 33
    let ta = vecmax(t*(t le (te + 1e-7)))
    let tz = vecmax(t*(t le (te + 4.5e-7)))
    let qa = mean(qs*(t eq ta))/mean(t eq ta)
    let qz = mean(qs*(t eq tz))/mean(t eq tz)
    let iw = (qz - qa)/(tz - ta)
    if iw gt ihi
      let ihi = iw
    end
    let ta = vecmax(t*(t le (te + 6.5e-7)))
    let tz = vecmax(t*(t le (te + 9.5e-7)))
    let qa = mean(qs*(t eq ta))/mean(t eq ta)
    let qz = mean(qs*(t eq tz))/mean(t eq tz)
    let iw = (qz - qa)/(tz - ta)
    if iw gt ilo
      let ilo = iw
    end
  end
  echo "edge $&k: sign(d) $&ex, out before $&sb, at 490 ns $&s1, at 950 ns $&s2, delay $&dlns ns (0: no toggle)"
  let k = k + 1
end
* average over the ladder's 32 periods, edges 1 to 33
let ta = vecmax(t*(t le 2e-6))
let tz = vecmax(t*(t le 3.4e-5))
let qa = mean(qs*(t eq ta))/mean(t eq ta)
let qz = mean(qs*(t eq tz))/mean(t eq tz)
let iavg = 1e6*(qz - qa)/(tz - ta)
* smallest |d| at and above which every ladder decision is right
let minv = 1000
let ok = 1
let i = 7
while i ge 0
  if ok*rungok[i] gt 0
    let minv = ladder[i]
  else
    let ok = 0
  end
  let i = i - 1
end
let dns = 1e9*dmax
if ntog eq 0
  let dns = 1000
end
let ilona = 1e9*ilo
let ihina = 1e9*ihi
let ist = ilona
if ihina gt ist
  let ist = ihina
end
let npts = length(t)
echo "cmp_cm_v = $&cmv"
echo "cmp_min_mv = $&minv"
echo "cmp_errors = $&nerr"
echo "cmp_preset_errors = $&nperr"
echo "cmp_delay_ns = $&dns"
echo "cmp_toggles = $&ntog"
echo "cmp_kick_mv = $&kick"
echo "cmp_i_static_lo_na = $&ilona"
echo "cmp_i_static_hi_na = $&ihina"
echo "cmp_i_static_na = $&ist"
echo "cmp_i_avg_ua = $&iavg"
echo "cmp_time_points = $&npts"
.endc
.end
