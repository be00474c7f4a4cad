# THD and the body window under mismatch: both project rows fail

**Seen.** The project rows of design review V4, over the 30 fixed-seed samples at tt (thd bench,
`signoff sim signoff/cirtri.toml thd --corner tt --samples 30`): thd_mismatch worst -33.5 dB (sample
19; -36.2 dB sample 28; 2 samples over -40 dB), vsb_mismatch worst 0.418 V (sample 24; 6 samples over
0.4 V). The nominal run passes both (-46.3 dB, 0.385 V). Every sample ran at 0.4995 to 0.5000 Vpp.

**Cause.** The body window is spent by mismatch before the signal arrives. Sample by sample (the thd
and cmrr benches draw the same samples), THD follows the smallest source-body voltage of the run,
vsb_min_v, which is the pull-up's Vsd (bdota's XUp/XUn, "Vsd >= 0.1 V is enough"):

| sample | thd_db | vsb_min_v | vsb_max_v | output offset, mV (cmrr) | CM error, mV (cmrr) |
|---|---|---|---|---|---|
| 19 | -33.5 | 0.054 | 0.373 | -70.8 | 45.4 |
| 28 | -36.2 | 0.062 | 0.384 | -64.9 | 22.9 |
| 5 | -41.1 | 0.077 | 0.373 | -29.6 | 38.7 |
| 13 | -41.5 | 0.082 | 0.376 | 50.0 | 6.8 |
| 24 | -41.9 | 0.089 | 0.418 | 58.4 | 16.5 |
| nominal | -46.3 | 0.116 | 0.385 | | |

Below about 0.08 V the pull-up leaves saturation and the body's upward swing clips. The samples that
fail are those with the largest untrimmed output offset (up to 71 mV) and common-mode error (up to
61 mV, the open cm_mismatch row): with the 0.5 Vpp swing the bodies span 0.054 to 0.418 V below vdd
over the samples, 0.36 V, against a window of about 0.08 to 0.40 V. No centre for the bodies (the bias
block's vb = vdd - 0.25 V) fits both ends, so moving vcm does not fix it.

**Fix.** Not in the bias block, and not made here. The spread must shrink in the filter OTA and the
biquad: the CM error under mismatch (cm_mismatch, third attempt in bdota) and the offset of the
body-driven pair, or the inner-rail mode for a wider window. Both rows stay failing and stand in
signoff/pending with these figures.
