# Preamp: CMFB phase margin 31 deg once in the channel

**Seen.** The channel's stab bench at tt (signoff/cirtri.toml, first cut of every block): the
preamplifier's CMFB loop crossed unity at 3.5 MHz with 31 deg of margin, and its differential loop at
3.35 MHz, against 0.90 MHz / 68.9 deg and 0.18 MHz / 106 deg in the block's own dev bench
(dev/preamp/corner.sp), where each output carried a 1 pF design load.

**Cause.** The folded-cascode OTA had no compensation of its own: its dominant pole is at its outputs,
and in the block bench that pole came from the 1 pF bench load. In the channel the preamplifier drives
only the gates of the biquad's first OTA's level shifters, a small fraction of that, so every crossing
moved up about five times, where the CMFB's second pole sits.

**Fix.** A 1.0 pF MIM capacitor on each output inside the block (XCop, XCon in cir/preamp.spice), so
that the loops no longer depend on the next stage. The same bench with the fix (a copy of the stab
run at tt, vt_lo): CMFB 68.4 deg at 0.91 MHz, differential loop 100.9 deg at 0.17 MHz. The whole
signoff run's figures at every corner are in the README's table.
