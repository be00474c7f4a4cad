# The model's THD 35 dB better than the transistors': the common-mode loops at 2f (finding, model fix)

**Seen.** At 0.5 Vpp out, 1 kHz, tt, the model gave THD -86.9 dB (its THD record on commit 281a065)
where the channel's thd bench reads -47.4 dB (README's table). The biquad alone, ideally driven, gives
HD3 -51.6 dB with 5.17 mV of output common mode at 2 kHz (dev/biquad thd_cm, tt, schematic bdota), so
the distortion arises in the biquad; each OTA alone on its DC transfer curve, outputs held at vcm, has
HD3 -70 to -80 dB, and below fc OTA 1 and OTA 3 see nearly the same voltage, so their cubic terms
cancel in the model (its HD3 rose from -107 dB at 100 Hz to -80 dB at 3.3 kHz).

**Experiments** (all `signoff sim dev/biquad/biquad.toml BENCH --corner tt --samples 0`, schematic bdota
and bias, one thread; the biquad at vt 0.152 V, the tt 10 kHz setting of the model bench, ideal
differential drive at vcm, 0.5 Vpp out, 1 kHz; harmonics over the last 3 ms of 5 ms):

| bench | what is cut | HD3 of out | out CM at 2f | n1 CM at 2f | vg_4 at 2f |
|---|---|---|---|---|---|
| thd_exp | nothing (this top-level wiring of the biquad against thd_cm's -51.6 dB) | -51.59 dB | 5.17 mV | 0.112 mV | 0.452 mV |
| thd_exp_clean | every OTA's inputs see only their net's differential voltage (CM at vcm, ideal sources) | -86.71 dB | 5.07 mV | 0.111 mV | 0.444 mV |
| thd_exp_hold | the triode gates vg_1..3 and vg_4 held at their operating point (CM loops at DC only) | -91.01 dB | 0.036 mV | 0.514 mV | 0 |

- clean keeps the 2f common mode and the 2f swing of the triode gates, yet HD3 falls by 35 dB to the
  model's old figure: the 2f common mode does its harm at the OTAs' inputs, not through their triode
  gates. The outputs still swing and the wells still see the inputs' 1 kHz difference there, so
  neither the output swing nor the body-driven devices' well capacitances set the HD3.
- hold removes the 2f common mode at out (5.17 mV to 36 uV), and HD3 with it: the CM comes from the
  CM loops, not from the OTAs' own even-order CM currents.

The fourth, ota_cm (one bdota alone at DC, vt 0.152 V, biased as the model bench's bdota deck, outputs
held at vcm + vco +- vdo/2, inputs at vcm + vci +- vd/2):
- the CMFB: d v(cmo)/d vco = 0.450 /V, and with vdo = +-0.25 V v(cmo) falls as far as a common mode
  10.13 mV low would move it, so a closed loop settles with the outputs 10.13 mV high: e = kq vdo^2,
  kq = 0.162 /V. The sense triodes M24/M25 (gates at the outputs) cancel the difference only to first
  order. For the biquad's 0.2509 V peak out this is a 2f common mode of kq A^2/2 = 5.10 mV, against
  the 5.17 mV that thd_exp shows (1.3%): at 2 kHz the out CM loop is quasi-static. The same kq on n1's
  36.0 mV peak gives 0.105 mV, against 0.112 mV.
- the inputs' common mode: gm falls about 2% per 20 mV of it: kc = -0.89 /V at vd = 0, -0.99 /V on the
  mean slope over vd = +-0.25 V (the body effect's curvature would do it; not separated here).

**Cause.** OTA 4's CMFB holds out at vcm + kq vo^2, which carries a 2f part; OTA 3's inputs are out, so
its transconductance is gm (1 + kc kq vo^2): a cubic kc kq vo^3 that OTA 1, whose inputs come from the
drive (or the preamplifier) with a clean common mode, does not cancel. HD3 = |kc kq| A^2/4 =
0.99 x 0.162 x 0.25^2/4: -52.0 dB, against thd_exp's -51.6 dB. The OTA's DC transfer curve with its
outputs held at vcm has no common mode to see, so the model fitted to it missed the term.

**Fix in the model.** An added term of that equation, fitted from the OTA alone (model/README.md,
"The common-mode term"): bench/model/bdota.sp also writes the transfer curve at input CM +-20 mV and
v(cmo) against the outputs' difference; kc is the fundamental's relative slope at 0.25 V peak, kq
the least-squares e = kq vdo^2 over |vdo| <= 0.2 V. The model's OTAs 2 and 4 (inputs n1) and 3
(inputs out) carry gm f(x) (1 + kc e), e = kq x^2 of that net; its outputs sit at vcm + kq vo^2.
Model bench at tt (`signoff sim signoff/cirtri.toml model --corner tt --samples 0`, extracted bdota):
kq 0.1637 /V at all three vt, kc -0.984, -0.955, -0.967 /V (vt_lo, vt10, vt_hi); fc_err_pct 0.146
(row model_fc met, unchanged). The model's THD at 0.5 Vpp, 1 kHz, tt: -52.2 dB, and -43.9 dB at
0.8 Vpp (its THD record, doc/records/model_thd.md).

**What is left.** The model now stands for the biquad alone (-52.2 dB against -51.6 dB, schematic
thd_exp), not for the channel: the thd bench reads -47.4 dB at tt, 4.8 dB worse than the model, and
-32.7 dB at 0.8 Vpp (thd08), where the model gives -43.9 dB. Not run, so only candidates for the
4.2 dB between the biquad alone and the channel: the preamplifier's own output common mode at 2f on
OTA 1's inputs (whose kc term then adds to or cancels OTA 3's), the extracted OTAs' wiring between
them in the channel (the model bench's kc and kq, from one extracted OTA, lie within 3.4% and 1% of the
schematic's), the drive's impedance. At 0.8
Vpp the level shifters' body window (Cirtri architecture, Levels) is not modelled.
At vt_hi (tt, extracted bdota, model bench's bdota deck) v(cmo) jumps up, by 0.083 V at a held output
difference of 0.225 V and 0.176 V at 0.3 V (at vt10 from 0.275 V on): the square law holds only inside; why, and whether
the biquad's free outputs at vt_hi show it, is not known. The model's CM loops are quasi-static, which
thd_exp bears out at 2 kHz; above 1 kHz of signal nothing checks it, so the model's THD against
frequency above 1 kHz is not a figure of the transistors.

**What the model's THD records can stand for.** Its HD3 at 1 kHz and at most 0.5 Vpp at the 10 kHz
setting, as a figure of the biquad alone (within about 0.6 dB at tt, schematic), 4.8 dB under the
channel's thd bench at tt. Not the channel's THD, not 0.8 Vpp, not other corners until the model
bench runs there and the biquad is compared at them.
