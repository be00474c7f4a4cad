# bdota: the triode pair's overdrive set both the n1 CM margin and the filter's noise

**Seen.** With junctions and wire loads in every netlist (commit 91c022f), `signoff sim` of the stab and
noise benches, each corner: pm_ota_cm 45.6 deg at ff_cold (n1 loop at vt_hi, crossing 103 kHz), 46.2
to 48.0 deg elsewhere; noise 5.84 uVrms at ff_hot and 5.57 at ff_cold against the row's 6, the biquad's
share 4.39 and 4.33 uVrms (budget 3.5). Three rows passed by less than parasitics usually take
(design review V2).

**Cause.** One sizing choice behind both: the cmo and vgf diode stacks (M32, M33: two W=0.42 L=12 in
series) set the triode pair's gate drive Vsg = |Vtp| + V0, and V0 was about 0.4 V (0.34 V at ss_cold,
0.46 V at ss_hot) while the triodes need only V0 above their Vsd (at most vt_hi = 0.24 V).
- Margin: a diode with a large V0 has a small gm for its current. By hand at ff_cold, vt_hi (operating
  point of the n1 loop's deck): each stack about 0.45 uS at 0.135 uA, three in parallel against the
  12 triode gates of OTAs 1 to 3 (0.105 pF each) and the stacks' own gates, about 1.45 pF: a pole
  near 150 kHz, which took about 34 deg at the 103 kHz crossing.
- Noise: in the triode, gds1 = beta (V0 - Vsd) while the body transconductance is beta K Vsd, so the
  noise of the regulation amplifiers that hold d1 and d2 at vtune reaches the input multiplied by
  gds1/gmb1 = (V0 - Vsd)/(K Vsd). The noise bench's per-device list at ff_hot put the regulation
  amplifiers' devices (XA5, XA6, XA1, XA2 of XR1 and XR2) at the top of each OTA's share (2.16 uVrms
  for XR1 over the four OTAs); the triodes themselves add 4kT beta V0.
A smaller V0 also cuts the pair's current (beta V0 Vsd) without changing its gm (beta K Vsd).

**Fix.** M32a-f and M33a-f L=12 to L=9 (W/L x1.33): V0 falls to 0.32 V at ss_cold (0.08 V above
vt_hi), 0.34 ff_cold, 0.35 tt, 0.39 ss_hot. L=7 left 0.036 V at ss_cold, too close to saturation at
vt_hi with the bodies' swing; L=10 gave 51.9 deg at ff_cold. With the shorter stacks (and the preamplifier's
changes of note preamp-cm-sense-nonlinearity) the worst CM error of the cmrr bench's 30 samples moved
from 60.6 to 70.7 mV (note bdota-cm-mismatch, attempt 3, which
found and fixed what sets it).

**Run.** `signoff sim signoff/cirtri.toml stab|noise --corner C` on the fixed netlists (with the
reference-current sizes of note bdota-cm-mismatch, attempt 3):

| corner | pm_ota_cm before | after | noise before (uVrms) | after |
|---|---|---|---|---|
| tt | 47.1 | 55.2 | 4.95 | 4.58 |
| ss_hot | 48.0 | 54.5 | 4.70 | 4.51 |
| ss_cold | 46.2 | 54.0 | 4.29 | 4.09 |
| ff_cold | 45.6 | 55.3 | 5.57 | 4.87 |
| ff_hot | 47.4 | 55.7 | 5.84 | 5.22 |

Power, tt (power bench, worst over the span, at vt_hi): 150 uW before (whole run at 678b889), 140.4 uW
after; the biquad draws 43.1 uA at the 10 kHz setting and 48.4 uA at vt_hi (dev/channel current
bench, tt; 46.2 and 53.9 uA in note budgets-first-cut). Other rows after the fix (signoff sim, each
corner): gain 39.71 to 40.01 dB; tune_low 2.18 to 3.58 kHz, tune_high 11.39 to 17.77 kHz; thd -46.2 to
-49.9 dB; pm_reg 56.4 to 67.4 deg, pm_preamp_cm 61.0 to 72.6 deg, pm_preamp 99.0 to 101.6 deg.

What the parasitics moved (the same benches before any fix, against the whole run at 678b889 without
junctions or wire loads): pm_ota_cm 45.9 to 45.6 deg at ff_cold (46.6 to 46.2 ss_cold, 47.4 to 47.1 tt);
noise 5.88 to 5.84 uVrms at ff_hot, 5.60 to 5.57 at ff_cold; vsb 0.391 V at ss_hot, unmoved.
