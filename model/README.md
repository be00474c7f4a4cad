# model/: the channel's real-number model

`cirtri.sv` is a real-number SystemVerilog model of the whole channel at a fixed time step (Cirtri
architecture, Model): electrodes in, the fully differential output to the ADC out, in volts. Its
parameters come from block simulations that CI runs at the same corner (the model bench), and it is
compared with the transistors on the -3 dB frequency (row model_fc). `tb_cirtri.sv` is its
self-checking Icarus bench; it also measures what the model bench and the records need.

```
iverilog -g2012 -o tb.vvp model/tb_cirtri.sv model/cirtri.sv
vvp -n tb.vvp +cirtri_params=tests/cases/model/params_tt.txt             # self-check, PASS/FAIL lines
vvp -n tb.vvp +cirtri_params=FILE +mode=fc                               # the model's fc at vt_1..3
make model-test                                                           # the tests (tests/model)
make model-records                                                        # doc/records/model_*.md
```

## The model

```
cirtri_model #(.DT(1e-6), .NOISE(1), .SEED(1)) u (.vinp, .vinn, .vtune, .voutp, .voutn);  // all real
```

Inputs are the electrode voltages and the Vtune pin; vt = vdd - vtune, held within the characterised
span (vt_1..vt_3) with one warning. Outputs are vcm +- vo/2. The parameter file is read at time 0 from
`+cirtri_params=FILE`; the model steps every DT and raises the event `stepped` after each step (inputs
set then are read at the next). `noise_on` switches the noise at run time (NOISE sets its start).

The equations are in the file's header: the preamplifier as a0 s/(s + wh)/(1 + s/wl), the biquad as
the node equations of n1 and out with each OTA as its measured two-port (y11 = s cin, y12 = s c12,
y21 = gm + s cgm, y22 = go + s cout; I_outp = gm (v(inp) - v(inn))/2 as the biquad's header defines
gm) and the capacitances at the run's corner, each OTA's transconductance carrying the cubic term
f(x) = x + a3 x^3 of the mobility-degradation form (Zhang and El-Masry, Section II, eq. 6) and the
common-mode term (below: gm f(x) (1 + kc e), e = kq y^2 the common mode that the CMFB of the OTA
driving the input net leaves there), and white plus 1/f noise at the input.

Discretisation: the preamplifier's two sections by the bilinear transform, the biquad's linear part
by the trapezoidal rule, the cubic and common-mode terms explicit. The transform's own error on fc is (pi fc DT)^2/3:
0.003% at 2.9 kHz, 0.033% at 10 kHz and 0.069% at 14.5 kHz at DT = 1 us (self-check on
tests/cases/model/params_tt.txt, which compares the model's fc, found with sines, with the continuous
equations'). The self-check's HD3 (-52.08 dB) agrees with the equations' first-order (Volterra)
solution (-52.32 dB) within 3.4% of it (complex ratio to the fundamental; about 1% before the
common-mode term, at -87 dB; the first-order solution leaves out the terms of higher order, such as
kc kq a3 x^5 and the harmonic's own feedback through the nonlinear terms); its gain at 1 kHz within
0.00001 dB.

Noise: white, one Gaussian sample a step; 1/f, thirteen first-order sections two a decade from
0.01 Hz to 10 kHz, the sections above 10 kHz that the sum leaves out being added to the white part.
The sum is kf/f within -0.1%/+2.3% from 10 Hz to 10 kHz (their exact discrete densities summed,
T = 1 us). To save random numbers a slow section gets its kick every D steps with D times the variance
(the kicks stay white), and the sections at or below 100 Hz tick every 32 steps. Random numbers:
MRG32k3a in doubles (no Icarus 64-bit arithmetic: that cost 5 us a number against 0.5 us of real
arithmetic), Box-Muller. With noise on a step costs about 28 us of Icarus, 7 us without.

## Parameters (`name = value`; `#` lines are comments; every name exactly once)

| name | unit | what | from (bench/model/, at the run's corner) |
|---|---|---|---|
| vdd | V | supply | the corner |
| vcm | V | output common mode | the bias block's vcm (bdota.sp, at vt_2) |
| a0, fhp, flp | -, Hz, Hz | preamplifier midband gain, high-pass and closed-loop low-pass corners (3.01 dB under a0), a0 such that the form gives the 1 kHz gain | preamp.sp: the preamplifier alone, driven as the benches drive it (10 kOhm a side), fed by the bias block, loaded by the OTA's input capacitance and its route's wire load (30 fF) |
| c1_unit, c2_unit | F | one C1 and one C2 MIM unit | mim.sp |
| n_c1, n_c2 | - | 11, 21 units a side | the design's counts (Cirtri architecture, Filter) |
| c_adc | F | 2 pF a side | the ADC's sampling capacitor (Cirtri specification) |
| cw_n1, cw_out | F | 40 fF a side | n1 and out, 400 um each by the wire-load rule (cir/README.md) |
| sw, kf | V^2/Hz, V^2 | input-referred density sw + kf/f, one-sided, differential | least squares on the relative error to the channel's .noise from 10 Hz to 10 kHz at vt10 (channel.sp) |
| vt_1, vt_2, vt_3 | V | vt_lo, vt10 (the channel's 10 kHz setting, found by bench/lib/fc10k.spice), vt_hi | the corner and channel.sp |
| gm_k, cgm_k, go_k, cin_k, cout_k, c12_k | S, F | the OTA's two-port at vt_k, taken at the model's own fc there | bdota.sp: one bdota, fed by the bias block, inputs and outputs at vcm, 200 Hz to 100 kHz |
| theta_k, k_k, v0_k | 1/V, -, V | eq. 6's theta, K and V0 at vt_k | bdota.sp (below) |
| kq_k | 1/V | the output common mode (against vcm) at which the OTA's CMFB balances a differential output y: kq y^2 | bdota.sp: v(cmo) against y, outputs held (below) |
| kc_k | 1/V | gm's relative change per volt of input common mode: gm (1 + kc xc) | bdota.sp: transfer curves at xc = +-20 mV (below) |

The model bench takes nothing from the biquad's wiring, so a wiring slip between correct blocks shows
as model_fc (design review R5; fault F2).

**The two-port's frequency.** The bench takes the two-port at the model's own fc at each vt: it starts
at 10 kHz, finds the equations' fc with the two-port there, and repeats until fc settles. Taken at
10 kHz, the model's fc was 0.7 to 1.3% low at vt_lo (note model-two-port-frequency).

**The third-harmonic term.** bdota.sp sweeps the OTA's differential input at DC (outputs held at
vcm) and the bench fits c3 of y = g (x + c3 x^3) to the curve's own third harmonic at 0.25 V peak (the
0.5 Vpp test level): c3 = -4 b3/(A^2 (b1 + 3 b3)), b1 and b3 the curve's sine coefficients. K is
gm / (beta Vsd), beta Vsd being the triode pair's gate transconductance (an AC on vg against cmo,
outputs held); V0 comes from I = beta (V0 - n Vsd/2) Vsd with I the triode branch's current (what
outp's sink draws once vg = vdd turns M1 and M2 off) and n = 1 + K. theta then solves
sgn(theta) theta^2 K^2/(4 (1 + theta V0)^2) = c3. Eq. 6 holds theta only through theta/(1 + theta V0),
and the terminal curves fix only that combination (a threshold shift trades theta against V0), so
theta is as good as the V0 estimate, while a3, and so the model's HD3, reproduce the curve's exactly.
Eq. 6's form is expansive; a negative theta stands for a curve that compresses, as the hot corners'
are (the forward-biased junctions of note bdota-hd3-junctions outweigh mobility degradation there).

**The common-mode term** (note model-thd-gap). Each OTA's CMFB, seen alone with its outputs held,
balances a differential output y at an output common mode e = kq y^2 above vcm (its sense triodes
cancel y only to first order), and its transconductance moves with its inputs' common mode xc as
gm (1 + kc xc). In the biquad OTA 2's CMFB holds n1 and OTA 4's holds out, so OTAs 2 and 4 (inputs
n1) and 3 (inputs out) carry gm f(x) (1 + kc kq x^2): a cubic kc kq x^3 that OTA 1, whose inputs come
from the preamplifier, does not cancel below fc, as it cancels most of a3's. The outputs sit at
vcm + kq vo^2. bdota.sp gives kc as the relative slope of the transfer curve's fundamental at 0.25 V
peak in the inputs' common mode (curves at +-20 mV), and kq as the least-squares fit of e = kq y^2
over |y| <= 0.2 V, e = -(v(cmo) - v(cmo) at rest) / (d v(cmo)/d(outputs' CM)), with the outputs held
at vcm +- y/2. Beyond 0.2 V the fit would take in a jump of v(cmo) (at vt_hi from |y| = 0.225 V, tt;
note model-thd-gap). The CM loops are taken as quasi-static; the biquad's 2 kHz common mode at 1 kHz
bears that out (5.17 mV against kq A^2/2 = 5.10 mV, dev/biquad thd_exp, tt, schematic), nothing above.

## Against the transistors

model_fc is the worst |fc_model - fc_channel|/fc_channel over vt_lo, vt10 and vt_hi (model bench,
extracted bdota in all four positions of the channel; the clean run of `signoff run signoff/cirtri.toml
--only faults`, each corner; the figures are the bench's mb_fc_err_K_pct):

| corner | vt_lo | vt10 | vt_hi | fc_err_pct (row, at most 5) |
|---|---|---|---|---|
| tt | -0.075% | -0.094% | -0.146% | 0.146 |
| ss_hot | +0.015% | -0.033% | -0.054% | 0.054 |
| ss_cold | +0.053% | -0.009% | -0.040% | 0.053 |
| ff_cold | -0.186% | -0.178% | -0.256% | 0.256 |
| ff_hot | -0.164% | -0.179% | -0.217% | 0.217 |

Of these, the discretisation's own share is -0.003% to -0.07% (above). What each part of the OTA's
two-port does at vt10 (mb_fc_without_*_pct of `signoff sim signoff/cirtri.toml model --corner C
--samples 0` at each corner, which repeats the fc figures above; the equations with that part left out):
the transfer capacitance cgm, -2.3 (ss_cold) to -3.2% (ff_hot); go, +0.88 to +0.98%; the pin
capacitances, +0.49 to +0.66%. The MIM units read 2.00 (tt), 2.24 (ss) and 1.77 fF/um^2 (ff)
(mb_mim_ff_um2): the corner the bench measures (design review R5). With fault F2 (the damping
OTA's inp on vcm) the same bench reads fc_err_pct 28.3 (ss_hot) to 29.1 (ff_cold): the model's fc lies
22 to 29% under the channel's, and the blocks alone do not see why.

**Distortion: the model holds the biquad's, not the channel's.** The biquad's HD3 comes from its
common-mode loops (note model-thd-gap): OTA 4's CMFB leaves a 2f common mode on out that OTA 3's
body-driven inputs mix with the signal into 3f; with its inputs fed the difference only, the biquad's
HD3 falls from -51.6 to -86.7 dB (dev/biquad thd_exp and thd_exp_clean, tt, schematic). With the
common-mode term the model gives THD -52.2 dB at 0.5 Vpp, 1 kHz, tt (doc/records/model_thd.md; -86.9 dB
without it), against -51.6 dB of the biquad alone, ideally driven (thd_exp). The channel's thd bench
reads -47.4 dB at tt (README's table): **the model's THD is 4.8 dB better than the transistors' at
0.5 Vpp, and 11.2 dB better at 0.8 Vpp** (-43.9 dB against thd08's -32.7 dB, where the level shifters'
body window, not modelled, sets it). What makes the channel 4.2 dB worse than the biquad alone was not
simulated (the preamplifier's output common mode on OTA 1's inputs is a candidate). Read the model's
THD as the biquad's at up to 0.5 Vpp and 1 kHz, 4.8 dB under the channel's at tt, never as the
channel's.

Not modelled: input common mode and CMRR, offset, mismatch, supply and temperature within a run,
start-up, overload, the body window at 0.8 Vpp, the preamplifier's own distortion (-90.7 dB, tt) and
its output common mode, the CM loops' dynamics (the common-mode term is quasi-static).
