# Preamplifier: its output common mode fell under signal and pushed OTA 1's bodies toward the vsb row

**Seen.** thd bench (`signoff sim`, each corner, netlists of commit 91c022f): vsb_max_v 0.391 V at
ss_hot, 0.390 ss_cold, 0.387 tt and ff_hot, 0.384 ff_cold, against the row's 0.4 and the
architecture's 0.375 (0.25 V at rest plus the 0.125 V swing of 0.5 Vpp). The largest Vsb is on OTA 1's
bodies, whose input is the preamplifier's output. dev/channel cmswing bench at ss_hot (the thd
bench's drive, common modes over the last 2 ms): the preamplifier's output CM sat -3.5 mV from vcm
at rest and fell to -19.1 mV at the peaks of the swing (mean -11.3 mV); the filter's own output CM
moved the other way by a few mV, and OTA 1's bodies followed the preamplifier's CM down.

**Cause.** Two parts, both in the preamplifier's CMFB.
- Under signal: the sense strings (triode lvt PMOS, gates at vss) had their bodies at vdd. A string's
  conductance follows the voltage along it, G ~ beta (V - |Vt(V)|), and with the body at vdd |Vt|
  grows as V falls, so G followed the signal more steeply. With fop = CM + d and fon = CM - d the
  midpoint cms = CM + d (G_p - G_n)/(G_p + G_n) rises with d squared (by hand d^2/(2 V0), about 12 mV
  at d = 0.125 V and V0 near 0.65 V); the CMFB then holds cms at the reference and the output CM
  falls by as much at the peaks.
- At rest: the error pair's tail was one L=20 device mirroring a diode of two L=20 in series (1.90 to
  2.05 uA over the corners instead of 2.0), and the CMFB's top devices carry about 2.4% less than
  their diode at their lower Vsd (L=4) (both read on the channel's operating point at each corner in
  a scratch deck while designing). The pair corrected both imbalances with a static CM error of
  -3.5 mV at ss_hot (cmswing) and -0.8 mV at ff_hot.

**Fix** (cir/preamp.spice). Each string's bodies on its own follower's output (fop, fon: the followers'
wells), so that |Vt| no longer moves along the string and V0 is larger; the error pair's tail made of
two units exactly as the sinks are (each two W=5 L=20 in series, new net cts with its 10 fF wire load);
the two CMFB top devices W=4.1 against the diode's 4. A larger cmo diode and top devices (W=8 L=8) also
removed the Vsd error but put the preamplifier's CM margin at 39 deg (the stab bench's probe of that loop in a scratch deck,
ff_cold); not kept.

**Run.** cmswing at ss_hot after the fix: +0.9 mV at rest, -9.6 mV at the peaks. thd bench, each corner:

| corner | vsb before (V) | after | thd before (dB) | after |
|---|---|---|---|---|
| tt | 0.3871 | 0.3813 | -46.0 | -46.9 |
| ss_hot | 0.3912 | 0.3826 | -47.3 | -48.4 |
| ss_cold | 0.3898 | 0.3786 | -44.5 | -46.2 |
| ff_cold | 0.3838 | 0.3801 | -47.3 | -47.6 |
| ff_hot | 0.3873 | 0.3854 | -49.8 | -49.9 |
stab bench, pm_preamp_cm: 67.2, 73.4, 73.5, 60.0, 61.0 deg before and 67.3, 72.6, 72.5, 61.0, 62.1 deg after (tt, ss_hot, ss_cold, ff_cold, ff_hot).

ff_hot keeps the least margin to the 0.385 V aimed at: there the bias block's replica holds the bodies'
rest level at vdd - 0.2597 V (cir/bias.spice header), the swing adds 0.123 V and the sense strings' own
remaining nonlinearity (gate at vss, the conductance still follows V) about 5 mV at the peaks
(cmswing at ff_hot: the preamplifier's CM -0.8 mV at rest and -6.9 mV at the peaks before, +0.1 and
-5.0 mV after; OTA 1's bodies 0.3872 V before, 0.3854 V after).
