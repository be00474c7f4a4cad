# Preamp: what the simulator does not show (pseudo-resistors, CM loop injection)

Not design failures, but limits of the figures the benches print; each was met while building the
preamplifier.

**Pseudo-resistor noise is missing from .noise.** The pseudo-resistors conduct through their
junctions (the channel of a regular-Vt PMOS at zero Vgs is off), and the kit's BSIM4 junctions carry
no shot noise in ngspice: the twelve devices give 2e-5 uVrms in the dev noise bench at tt and
ss_hot. Hand estimate instead, from the measured resistance: input-referred
v^2 = 2 x 4kT/R x (1/(2 pi Cin))^2 x (1/10 Hz - 1/10 kHz). With R = 3 x 1.25e12 Ohm a side at ff_hot
(dev prchar bench, gmin 1e-18) it is 0.25 uVrms; with the R implied by the ff_hot high-pass corner
(0.394 Hz, dev corner bench: 2.0e12 Ohm) 0.35 uVrms; both within the 0.5 uVrms share.

**gmin sets the pseudo-resistance at most corners.** ngspice's default gmin (1e-12 S) across each
junction is larger than the junctions' own conductance except at ff_hot: a pair reads 1.5e12 Ohm
at tt, ff_hot and ss_cold with default gmin and no junction areas, against 5.8e13 (tt) and 9.4e13 (ss_cold)
with gmin 1e-18 (dev prchar bench). The high-pass corners the benches print (0.11 to 0.39 Hz) are
therefore upper bounds at tt and ss_cold (ss_hot not checked); all are under 1 Hz either way.

**Voltage injection misreads the CM loop above 10 MHz.** At cmo/cmg, the source side is a diode
(1/gm near 40 kOhm) and the load side the top sources' gates; above about 10 MHz the gates' impedance
is the lower one, and T = -v(cmo)/v(cmg) climbs back through 0 dB (-0.4 dB at 10 MHz, +8.4 dB at
100 MHz, dev corner bench at tt) while the injection-free loop gain is -30 dB at 10 MHz. A stab
bench must take the first falling 0 dB crossing (the real one: 0.76 to 0.93 MHz over the corners).
