# bdota: output common mode under mismatch (improved, still open at the span's low end)

**Seen.** Dev op bench, tt, 5 fixed-seed mismatch samples, vt = 0.15 V: output CM error -57.5 to
+59.9 mV (sigma 45.9 mV) while the nominal error was -0.2 mV; vg - vgf stayed within 6 mV. The biquad's
author saw the same in the biquad (note "Biquad: common-mode error under mismatch moves the bodies
and the gain"): the next OTA's bodies follow that error out of their +-25 mV window.

**Cause.** The CMFB turns output CM into a current (sense triodes, common gate at vb, NMOS mirror)
and compares it, as a voltage on the cmo and vgf diodes, with an identical reference chain. The
chain's own current mismatch is referred to the output CM divided by its sensitivity. The first cut
used small devices in weak inversion (NMOS mirrors W=1 L=4, common gates W=2 L=2) and a sense Vsd of
only 47 mV, so one common gate's threshold mismatch was several percent of the sense current;
about 10% of current mismatch in all referred to about 50 mV of output CM.

**Fix (partial).** Sense and reference triodes W=0.5 L=16 (sense Vsd 0.098 V at tt instead of 0.047 V:
more sensitivity, less weight of the common gates' mismatch), common gates W=4 L=8, NMOS mirrors
W=1.5 L=20 in moderate inversion. Same bench and samples: output CM error -11.3 to +18.0 mV (sigma
10.9 mV) at vt = 0.15 V; but over vt = 0.04 to 0.24 V the worst sample reaches 60.4 mV (the other four
13 to 25 mV). At small vt the triode gates move the output current least (beta Vsd), so the gate
offset that balances M1 against the CMFF branch and sinks becomes a larger CM error.

**Open.** More CMFB gain ahead of cmo without a second high-impedance node: for example the cmo
diode fed by k times the sense current less (k - 1) times the reference current (gain k at the same
diode, k = 3 costs about 0.5 uA), with the CM loop's phase margin rechecked in the biquad, where one
cmo drives three OTAs' gates. Not tried.

**Later.** After the 3:1 cmo mirror made for the n1 common-mode loop's margin (note
biquad-n1-cm-margin), the whole run's cmrr bench (30 fixed-seed samples at tt, in the channel, fc set to
10 kHz) reads a common-mode error of 6.8 to 60.6 mV: one sample over the 50 mV of the project row
cm_mismatch, which stays pending.

**Attempt 3 (third recorded attempt).** Netlists with junctions and wire loads (commit 91c022f): the
cmrr bench's 30 samples at tt read 6.8 to 60.6 mV, the worst on n1 (sample 30; run on an export of that commit). With the diode stacks
shortened for the n1 loop's margin and the noise (note bdota-triode-overdrive) and the preamplifier's
CM sensing linearised (note preamp-cm-sense-nonlinearity) it read 3.5 to 70.7 mV (sample 11, on n1).

- *Tried first: CMFB gain ahead of cmo, as named above.* The cmo diodes fed by k = 2 times the sense
  current less (k - 1) times the reference current: three more units of M30 on cmo (M30d-f) and three
  PMOS stacks like M33's with their gates at vgf sourcing the reference current into cmo (M38a-f).
  The CMFB's DC gain doubles, and with it the n1 loop's crossing, while the cmo pole (three stacks'
  gm against twelve triode gates) stays and n28 drives twice the mirror gates. Stab bench (signoff sim,
  ff_cold): pm_ota_cm 22.3 deg (crossing 153 kHz at vt_hi, 91 kHz without it) against the row's 45; cmrr bench, 30
  samples at tt: cm_err_mv 4.3 to 29.4 mV, against 36.8 mV for the same netlists without it (both on
  the kept sizes below). The gain helps only the part of the error met after n28: by hand the
  reference PMOS sources carry the stacks' own mismatch into cmo with weight (k - 1)/k. Not kept; holding the
  margin at k = 2 would need about twice the stacks and a faster n28 (about 1.2 uA more per OTA).
- *The cause found.* The cmrr bench's sample 11, its deck rerun with each OTA's currents printed: OTA 2's
  cmo sat 28.0 mV below its own vgf, while the three OTAs' vgf were 486, 519 and 475 mV: the n1 loop
  holds one cmo against the CMFF gates (vgf) of OTAs 1, 2 and 3, each made by its own reference chain,
  so the loop balances their sum (vg near the mean of the three vgf) and OTA 2's CMFB reads the gap to
  its own vgf as an output CM error, divided by its small DC gain (about 0.5 V/V from output CM to cmo at tt, read in a scratch deck). The reference
  currents (M34's, through M27 and M37) were 130, 114 and 139 nA: M34 (W=1 L=4, 4 um^2) against the
  vbn diode XB2 (W=2 L=4) in weak inversion, about 10% of spread.
- *Fix kept (sizes only).* XB2 W=8 L=16 (128 um^2), M34 W=4 L=16 (64 um^2), and the other devices
  mirrored from vbn at the same L so that their ratios hold: XB3 W=4 L=16, each regulation amplifier's
  tail XA0 W=17.5 L=16 (0.61 to 0.63 uA over the corners, as the first cut's L=4 pair gave, read in a
  scratch deck; W=16 gave 0.57 uA at ff_hot, more current in the folds, and noise 5.45 uVrms at ff_hot
  in the noise bench against 5.22 with W=17.5). The same sample's
  reference currents then spread 123 to 134 nA and its n1 error fell to 37.5 mV.
- *Run.* cmrr bench, 30 fixed-seed samples at tt (signoff sim --samples 30): cm_err_mv 4.4 to 36.8 mV (sample 11),
  vsb_rest_max_v 0.302 V (0.325 V at 91c022f), cmrr_db 86.0 dB worst, peak_db 0.011 dB worst. The row cm_mismatch
  is met, and its line leaves signoff/pending.
