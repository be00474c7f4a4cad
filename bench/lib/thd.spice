* THD of the channel at 1 kHz for a differential output of opp volts peak to peak, cutoff at 10 kHz.
* Used by bench/thd.sp (opp = 0.5) and bench/thd08.sp (opp = 0.8), which set .csparam opp first.
* Amplitude (design review V6): the input amplitude va is first set from the gain measured at 1 kHz by
* .ac; the channel's large-signal gain differs from it (out_vpp 0.858 for 0.8 Vpp, thd08, tt, before
* this search), so short transients of 1.2 ms (the amplitude settles within the first cycle) measure
* the output's fundamental over their last millisecond and correct va (set by alter on the two sine
* sources), by proportion at the first step and by the secant through the last two after it, until
* the output lies within 0.2% of opp (at most four steps). The search adds about 3.5 s to a run of
* 23 s at 0.5 Vpp (two steps) and 5.5 s at 0.8 Vpp (three steps) (thd and thd08, tt).
* The final transient starts from the operating point and runs 5 ms; harmonics 2 to 9 come from a DFT
* over its last three whole cycles (2 to 5 ms, 1500 points of a 2 us grid), of the channel's output
* and, beside it, of the preamplifier's own output (design review R10). out_vpp is twice the output's
* fundamental there; an out_vpp more than 1% from opp prints an ERROR line, which voids the run.
* vsb_max_v is the largest source-body voltage of any body-driven device (M1, M2, M13, M14 of the four
* filter OTAs) over the whole final run; vsb_min_v the smallest (design review R2: the pull-ups' headroom).
* Each harmonic of the output, 2 to 9, is echoed in dBc of the fundamental as a "spectrum:" line (not a
* figure) for the datasheet's spectrum plot (tools/plots.py).
.include $ROOT/bench/lib/fc10k.spice
.include $ROOT/bench/lib/probes.spice
.control
let th_gain = 0
let th_va = 0
let th_vsb_max = 0
let th_vsb_min = 1
let th_w = 2*pi*1e3
let th_out = 0
let th_vap = 0
let th_outp = 0
let th_vnew = 0
let th_err = 1
let th_it = 0
ac lin 1 1k 1k
let th_gain = abs(v(outp) - v(outn))
destroy all
let th_va = opp/2/th_gain/2
while (th_it lt 4) & (th_err gt 0.002)
  alter @vdp[sin] = [ 0 $&th_va 1k ]
  alter @vdn[sin] = [ 0 $&th_va 1k ]
  save outp outn
  tran 2u 1.2m 0 2u
  linearize outp outn
  let th_n = length(time)
  let th_t = time[th_n - 501, th_n - 2]
  let th_vo = v(outp)[th_n - 501, th_n - 2] - v(outn)[th_n - 501, th_n - 2]
  let th_co = 2*mean(th_vo*cos(th_w*th_t))
  let th_so = 2*mean(th_vo*sin(th_w*th_t))
  let th_out = 2*sqrt(th_co^2 + th_so^2)
  destroy all
  let th_err = abs(th_out/opp - 1)
  echo "amplitude search, step $&th_it: input $&th_va V, output $&th_out Vpp"
  if th_err gt 0.002
    if th_it eq 0
      let th_vnew = th_va*opp/th_out
    else
      let th_vnew = th_va + (opp - th_out)*(th_va - th_vap)/(th_out - th_outp)
    end
    let th_vap = th_va
    let th_outp = th_out
    let th_va = th_vnew
  end
  let th_it = th_it + 1
end
alterparam va = $&th_va
reset
save outp outn xdut.pa_p xdut.pa_n vdd $th_bodies
tran 2u 5m 0 2u
let th_k = 0
foreach th_b $th_bodies
  let th_vsb = v(vdd) - v($th_b)
  let th_hi = vecmax(th_vsb)
  let th_lo = vecmin(th_vsb)
  if th_hi gt th_vsb_max
    let th_vsb_max = th_hi
  end
  if th_lo lt th_vsb_min
    let th_vsb_min = th_lo
  end
end
linearize outp outn xdut.pa_p xdut.pa_n
let th_n = length(time)
let th_t = time[th_n - 1501, th_n - 2]
let th_vo = v(outp)[th_n - 1501, th_n - 2] - v(outn)[th_n - 1501, th_n - 2]
let th_vp = v(xdut.pa_p)[th_n - 1501, th_n - 2] - v(xdut.pa_n)[th_n - 1501, th_n - 2]
let th_h1o = 0
let th_h1p = 0
let th_sumo = 0
let th_sump = 0
let th_k = 1
while th_k lt 10
  let th_co = 2*mean(th_vo*cos(th_k*th_w*th_t))
  let th_so = 2*mean(th_vo*sin(th_k*th_w*th_t))
  let th_cp = 2*mean(th_vp*cos(th_k*th_w*th_t))
  let th_sp = 2*mean(th_vp*sin(th_k*th_w*th_t))
  if th_k = 1
    let th_h1o = sqrt(th_co^2 + th_so^2)
    let th_h1p = sqrt(th_cp^2 + th_sp^2)
  else
    let th_sumo = th_sumo + th_co^2 + th_so^2
    let th_sump = th_sump + th_cp^2 + th_sp^2
    let th_hk = 10*log10((th_co^2 + th_so^2)/th_h1o^2)
    echo "spectrum: harmonic $&th_k of the output at $&th_hk dBc"
  end
  let th_k = th_k + 1
end
let thd_db = 10*log10(th_sumo/th_h1o^2)
let thd_pre_db = 10*log10(th_sump/th_h1p^2)
let out_vpp = 2*th_h1o
let vsb_max_v = th_vsb_max
let vsb_min_v = th_vsb_min
echo "out_vpp = $&out_vpp"
if abs(out_vpp/opp - 1) gt 0.01
  echo "ERROR: the output is $&out_vpp Vpp, more than 1% from $&opp Vpp"
end
echo "thd_db = $&thd_db"
echo "thd_pre_db = $&thd_pre_db"
echo "vsb_max_v = $&vsb_max_v"
echo "vsb_min_v = $&vsb_min_v"
.endc
