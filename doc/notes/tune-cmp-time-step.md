# tune_cmp: small decisions one segment late at cm = 0.6 V (the deck's time step, not the circuit)

**Seen.** dev/tune_dac/cmp.sp at tt (`signoff sim dev/tune_dac/tune_dac.toml cmp --corner tt`): at
cm = 0.5 V every decision was right; at cm = 0.6 V, the second alterparam/reset pass, every +-0.5 and
+-2 mV decision took the sign of the segment before (8 errors), the +-20 mV ones were right, and meas
dly5 failed ("out of interval"), which voids the run.

**Not alterparam/reset, not the hold.** The same deck at cm = 0.6 V alone (no alterparam, no reset;
ngspice by hand on signoff's header for tt) gave the same 8 wrong decisions. out held each decision
through the precharge (equal at 450 and 950 ns after the edge); the decisions themselves were wrong.

**Cause.** `tran 1n 13u` gives no largest step, so ngspice takes 1 ns (tstep) as the largest, and its
error control let the steps stay at 1 ns through the decision. After the edge xp and xn fall in about
4 ns; then op and on sit near 1 V while the cross-coupled pair resolves a sub-mV imbalance. At 20 ps
steps op - on grows about 3x each 0.2 ns there: a time constant of about 0.2 ns. Trapezoidal
integration of a growing mode multiplies it by (1 + h/2tau)/(1 - h/2tau) a step, which turns negative
for h > 2 tau. With h = 1 ns, op - on changed sign at every step from 4 to 10 ns after the edge, and the
kickback on inp/inn changed with it. The sign the latch finally took followed the number of steps: odd
at 0.6 V, so every small decision came out inverted, which on the ladder's alternating signs looks like
the segment before. At 0.5 V the count came out even, so those decisions were right by chance.

**Check.** The first 4 us of the same deck at 0.6 V with the largest step at 100 ps and at 20 ps: every
decision right at both, delays 6.55 and 6.75 ns against 6.51 and 6.75 ns.

**Fix.** Both decks set the largest step to 50 ps (h/tau about 0.25): dev/tune_dac/cmp.sp
(`tran 1n 13.0u 0 50p`) and bench/tune_cmp.sp (`tran 50p 36u 0 50p`). cmp.sp then gave 0 errors at
all four cm (0.5, 0.6, 1.2, 1.3 V), largest delays 17.95, 6.25, 2.91 and 2.89 ns. cir/tune_cmp.spice
is unchanged. A 36 us bench at 50 ps takes about 720,000 time points and 2 CPU-minutes. Any deck that
simulates this latch (the autotune bench too) needs a step no longer than about 0.1 ns while it decides.
