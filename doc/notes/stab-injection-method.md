# Stab bench: voltage injection alone read a loop's margin high

**Seen.** The first stab bench opened each loop with a voltage source alone at its break and read
T = -v(return)/v(forward). The preamplifier's dev bench measured its CMFB loop both ways: 73.5 deg by
voltage injection against 68.9 deg by Middlebrook's combined injection at tt (dev/preamp/corner.sp),
so the single injection read 4.6 deg high. Far above the crossing the same reading rose again over
unity (+8.4 dB at 100 MHz), where the gates on cmg have a lower impedance than the cmo diode.

**Cause.** Voltage injection gives the loop gain only where the forward side's impedance is far above
the return side's; a diode-connected return node (cmo) against large gates (cmg) is not such a point
at MHz, and neither is a summing node (Cin) against the input pair's gates.

**Fix.** bench/stab.sp probes every break with a 0 V source, a voltage injection and a current
injection, runs each loop twice and combines the two ratios (T = (Tv Ti - 1)/(Tv + Ti + 2)), checked
first on a loop of known gain (an amplifier of gain 100 behind 1 kOhm into 1 kOhm: Tv = Ti = 101,
T = 50 exactly). The margin is read at the first falling crossing.
