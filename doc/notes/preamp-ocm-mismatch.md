# Preamp: output common-mode spread of 20 mV sigma under mismatch

**Seen.** Dev cmrr bench at tt, 5 fixed-seed mismatch samples: output CM error from -37.9 to
+14.0 mV (sigma 19.8 mV), while the nominal error was -5 mV. Making the CMFB followers and the CMFB
pair larger (16 and 18 um^2) did not change it.

**Cause.** The static CM error is the current imbalance at the output nodes divided by the CMFB's
transconductance into them (about 9 uS a side, kept low for the CM loop's phase margin). The
largest imbalance came from the single W=4 L=4 PMOS unit that feeds the NMOS bias diode: its
threshold mismatch (about 2.7 mV) scales both 10 uA sinks, a 0.27 uA error a side. A first attempt,
that one device made W=16 L=16 (same W/L, more area), moved the output CM by +244 to +279 mV: a
device of another length is not a copy of the unit.

**Fix.** The PMOS mirror unit itself is W=8 L=8 (64 um^2; the 1 uA diode, the NMOS-bias feed, the
tail's 16 units, the fixed top sources) and the half-unit branches W=4 L=8. Dev cmrr bench, same
5 samples: output CM error -16.8 to +11.7 mV (sigma 10.7 mV); CMRR at 50 Hz 90.6 to 123 dB; output
offset -1.12 to +1.18 mV.
