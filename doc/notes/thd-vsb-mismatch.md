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

## Attempt 3 (third recorded attempt on vsb_mismatch): the regulation amplifiers' top sources

**What sets the offset.** bdota alone at tt, vt = 0.15 V, inputs at vcm, outputs held at vcm; input-referred
offset = differential output current / gm (gm 1.75 uS, M1 branch 1.62 uA, so 1% of it is 9.2 mV). Scratch
decks on the schematic, not committed: a threshold step (delvto, 1 mV) on one device at a time on the nominal
circuit gives each device's weight; the kit's mismatch slopes (vth0 slope / sqrt(W L); for NMOS in weak
inversion also the voff slope, 7 mV um) give its sigma.

| device (each of a pair) | W/L | weight, mV per mV | sigma from the kit, mV | share, mV |
|---|---|---|---|---|
| XA5/XA6 of XR1, XR2 (top sources, weak inversion) | 12/2 | 4.6 | 1.20 (+ nfactor 0.020) | 5.5 |
| XLp/XLn (lvt level shifters) | 2/4 | 0.82 | 3.5 | 2.9 |
| XA9/XA10 (fold mirror) | 1/8 | 0.98 | 1.19 vth0, 2.47 voff | 2.7 |
| M1/M2 (one half) | 2/8 | 1.73 | 1.46 | 2.5 |
| XA1/XA2 (inputs) | 10/20 | 4.2 | 0.24 vth0, 0.50 voff | 2.3 |
| XUp/XUn (pull-ups) | 16/2 | 2.1 | 1.04 | 2.2 (seen smaller below) |
| M7/M8 (one unit of the stack) | 9.5/18 | 2.6 | 0.26 | 0.7 |
| M5/M6 cascodes, XA7/XA8, M3/M4 | | 0.98, 0.07, 0.003 | | < 0.4 |
| CMFF (M13-M17), CMFB | | 0 | | 0 |

A top source's current mismatch (gm/Id 17 at 0.38 uA) lands whole in the fold, which carries only 0.07 uA,
and the regulation amplifier's offset moves Vsd of M1 against M2 (4.0 mV of input offset per mV of Vsd).
The same deck over 30 fixed-seed samples at tt (signoff sim --samples 30): offset -20.1 to 24.2 mV, sigma
12.5 mV; split by regression on the samples' node differences: regulation amplifiers (d1 - d2, sigma 2.7 mV)
10.7 mV, bodies (bn - bp, sigma 5.05 mV) 5.0 mV, sinks 0.8 mV, the rest (the triode pair) 3.7 mV. Four OTAs
in the loop give about 2 x 12.5 = 25 mV sigma at the output, which fits the 71 mV worst of the cmrr bench.

**Fix kept (sizes only, bdota).**
- XA5/XA6 (all three regulation amplifiers) 12/2 to 36/6 (9x area), and with them every PMOS mirror of the
  ib diode to L=6 so that the ratios hold: XB0 32/2 to 92/6 (W/L 15.3: at L=6 the mirrors' low Vsd gives 4%
  less current; W=92 brings the pull-ups to 0.50 uA and XB1 to 0.27 uA within 1.5% at every corner), XB1
  8/2 to 24/6, XUp/XUn 16/2 to 48/6 (they hold the level shifters' 0.5 uA; the body positions moved by
  less than 1 mV). Folds 61 to 74 nA (70 before). Offset over the same 30 samples: sigma 7.25 mV (-9.8 to
  17.5), d1 - d2 sigma 1.18 mV; the bodies' part stayed 5.0 mV: it is the level shifters', not the pull-ups'.
  L=4 gave 8.26 mV; L=8 for XA5 alone (XB0 left at L=2) let the fold current wander 17 to 43 nA over the
  corners.
- The larger top sources load the folds: regulation loop 54.3 deg at ff_cold, vt 0.15 V (dev/bdota loops,
  schematic; 62.0 before), 34.6 deg in the channel's stab bench (pm_reg, ff_cold, extracted; 49.5 before).
  XCc 1.25 pF (25 x 25) to 1.8 pF (30 x 30): 64.3 deg in the loops bench; a larger XA5 (more fold current)
  gave 57.4 deg and costs noise.
- Layout follows (layout/bdota.py: XB0 nf 5, XB1 and XA5/XA6 nf 2, XUp/XUn nf 3; RA_MIM 30 x 30). With the
  first finger counts (nf 10, 3, 4, 6) row p2 was 261 um long and the block 54706 um^2.

**Tried and not kept: larger level shifters.** XLp/XLn and the bias block's XLS 2/4 to 8/12 lvt (W/L 0.67, not
0.5, so that vcm stays within 6 mV of the contract's values: 0.902 tt, 0.712 ss_hot, 0.604 ss_cold, 1.116
ff_cold, 1.223 ff_hot V on the bare device; 6/12 gave 25 to 35 mV less). With them the thd bench's 30
samples read vsb_mismatch 0.4051 V (sample 12, 2 over; 0.4022 V, 3 over, with 6/12), no better than without,
and the cmrr bench's 30 samples read a CM error of 59.2 mV (sample 30) against the row's 50 mV, while the
kept netlist reads 25.6 mV: the cause was not found in the time (a rerun of the sample's deck outside
signoff redraws its mismatch at each reset and does not reproduce it).

**Runs on the kept netlist (signoff sim signoff/cirtri.toml, extracted bdota).**
- bdota: signoff run signoff/bdota.toml PASS, area 37427 um^2 (26585 before), wiring 2661 fF, gm 2.27
  (ss_hot) to 2.82 uS (ff_cold), F3 caught.
- cmrr, 30 samples at tt: offset -20.1 to 36.6 mV (71 mV before), cm_err_mv 5.6 to 25.6 mV (sample 30; 36.8
  before), vsb_rest_max_v 0.288 V (0.302 before), cmrr_db 86.3 dB worst, peak_db 0.006 dB worst.
- thd, 30 samples at tt: vsb_mismatch worst 0.4053 V (sample 16), 3 samples over (0.4126 V, 4 over,
  before); thd_mismatch worst -42.8 dB (sample 14; -41.6 dB before). Nominal tt: thd -47.4 dB, vsb 0.379 V.
  (Before the 1.8 pF XCc, the same netlist read 0.4047 V, 4 over, and -44.1 dB.)
- Nominal rows (--samples 0): stab ff_cold pm_reg 46.4 deg (49.5 before; the thinnest margin now),
  pm_ota_cm 54.0, pm_preamp_cm 60.9, pm_bias 80.3; stab tt pm_reg 53.7, pm_ota_cm 53.6 deg; noise ff_hot
  4.89 uVrms (5.29 before: less 1/f from the larger top sources); tune ss_hot 2.18 / 11.41 kHz, ff_cold 3.58 /
  17.78 kHz; gain 39.71 dB ss_hot, 40.01 dB ff_cold; thd / vsb ff_hot -50.3 dB / 0.384 V, ss_cold -46.7 dB /
  0.377 V; power tt 139.3 uW (136 before); startup tt 0.18 ms.

**Where it stands.** The row is still unmet: the untrimmed output offset fell from 71 to 37 mV and the pull-ups'
headroom (vsb_min_v) no longer limits THD, but the largest body voltage still reaches 0.405 V. What is left of
the per-OTA offset is the level shifters (5 mV sigma), the fold mirror XA9/XA10 and the inputs XA1/XA2 (their
area is held by the fold and d1 poles), and the triode pair; the bodies also follow the CM error (25.6 mV worst)
1:1. Next: the level shifters' area with the cause of the CM error seen with them found, or the inner-rail
mode for a wider window.
