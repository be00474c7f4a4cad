# tune_sc: the amplifier's finite gm moved the balance by 7% (reduced)

**Seen.** bench/tune_sc.sp at tt, vt = 0.128 and 0.174 V (the 10 kHz vt of the filter, 0.151 V, minus
and plus 15%): the integrator read negative at both settings, so the balance sat above +15%. In the
dvinv = 1 integration the virtual grounds stood 4.6 mV apart at the end of every phase 2, and Cs's
charge per period over Cs read 7.1% above the dv it holds (sc_vg_err_pct).

**Cause.** The replica's current I flows into the virtual grounds all the time. A one-stage amplifier can
absorb it only with an input of 2 I/gm, and Cs, connected to the virtual ground in phase 2, counts that
input as part of dv. The error is gm_replica/gm_amplifier. It is the same in both chop states and for
both signs of dv, so neither chopping nor the dv inversion removes it. With the input pair at 2 uA a side
(gm about 26 uS) it was 7%, and the loop would have locked fc about that much high.

**Fix.** The amplifier is scaled by four (tail 16 uA, inputs W = 80, loads W = 32, CMFB 2 uA a side),
with wider transmission gates at its inputs. The same bench then reads +74 mV at vt_hi and -302 mV at
vt_lo, -75 mV at vt_hi with dvinv = 1, and a 2.7% error (2.6 to 2.9% at the other four corners). The cell draws 24 uA awake (9.7 uA before).

**Still open.** 2.7% remains, and it follows the amplifier's gm over the corners. Closing it needs an
amplifier whose output current does not come from its input pair's gm (two stages with a small Miller
capacitor) or an error budget for it in the autotune bench.

**Attempt, not kept.** A chopped two-stage Miller amplifier (first stage 3 uA, second stage 3 uA a side,
Cc = 0.3 pF with a nulling resistor, the CMFB on the first stage's loads) in place of the one-stage
amplifier: the tune_sc bench at tt (signoff sim signoff/cirtri.toml tune_sc --corner tt, 44 CPU-s) read
-29.8 mV at vt_lo and -0.5 / +0.5 mV (dvinv 0 / 1) at vt_hi, so row sc_sign failed, and its loop-gain deck
found no crossover (its loop break was wrong). The one-stage amplifier stays; the next step is a
two-stage amplifier brought up first in an .ac deck whose loop break is checked against a known loop.
