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
