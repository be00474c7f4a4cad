# Preamp: CMFB loop phase margin 44 deg

**Seen.** Dev stab bench at tt, CMFB loop opened at cmo/cmg: with voltage injection alone the loop
crossed 0 dB at 1.15 MHz with 52 deg; the injection-error-free gain (Middlebrook's combination of
voltage and current injection, T = (Tv Ti - 1)/(Tv + Ti + 2)) gave 44 deg at 1.27 MHz, under the
45 deg required. Before that, with the CMFB driving all 2 uA of each top source, the loop had
-189 deg at 1 MHz with 4 dB of gain: it would have oscillated.

**Cause.** The sense resistors are long triode PMOS strings (two W=0.42 L=20 a side); their channel
capacitance with their MOhm resistance put a pole near 1 MHz (hand estimate) on the sense node, right at the CM
loop's crossing. The CMFB's mirror gain (two units on its diode at first) set the crossing too high,
and the large top-source gates on cmg put a second pole near 2 MHz (hand estimates).

**Fix.** A 300 fF MIM capacitor across each sense string, so that above a few hundred kHz the
sensing is a capacitive divider; the CMFB drives one unit per side (1 uA of the 2 uA top current);
unit-size top devices keep cmg light. Dev corner bench after the fix: CM loop 68.9 deg at tt
(Middlebrook; 73.5 deg by voltage injection), at least 63.1 deg (Middlebrook) over the five corners.
