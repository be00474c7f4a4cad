# Bias: the vdd - 0.25 V node out of its window after a wrong-way trim

**Seen.** Dev bench bias_op, five corners. With the offset pair's low-Vt side B at W=5 L=4, vdd - vb
read 0.2595 (tt) to 0.2675 (ff_hot): inside the +-25 mV window but centred 11 mV high. Widening B to
W=7 to bring it down moved it up instead: 0.2684 (ss_cold) to 0.2816 (ff_hot), outside the window at
ff_hot (limit 0.275 V).

**Cause.** The offset is Vgs(A) - Vgs(B) with A the regular-Vt side at a fixed W/L; a wider B needs a
lower Vgs for the same current, so the offset grows with B's width. The trim was made in the wrong
direction (read off the diode-connected bench charoff, where the pairs were ranked by B's length,
not its width).

**Fix.** B narrowed: W=4 gave 0.2389 to 0.2520, W=4.5 gives 0.2466 (ss_cold) to 0.2597 (ff_hot), 0.2523
at tt (bias_op), mismatch sigma 1.8 mV (bias_op, tt, 5 samples). B's width is the trim: about
+6 mV per +0.5 um near W=4.5.
