# bdota: HD3 at 70 C set by forward-biased junctions of the body-driven devices (finding)

**Seen.** Dev hd3 bench (since merged into the model bench's bench/model/bdota.sp; outputs held at vcm, 0.5 Vpp differential at 1 kHz, HD3 of the output
current): -71 to -78 dB at tt and -65 to -109 dB at ss_cold over vt = 0.04 to 0.24 V, but -48.0 dB
(vt = 0.04), -57.6 (0.14) and -56.7 dB (0.24) at ss_hot, and -48.2, -56.8, -55.9 dB at ff_hot.

**Cause.** The bodies sit 0.25 V below the sources (Cirtri architecture, Levels), so every p+
junction of M1, M2, M13, M14 in its well is forward biased, by up to 0.375 V at the swing's peak;
at 70 C their exponential currents are no longer negligible. The drain junction (d1 to body) adds
its current straight to the output and dominates at small vt (its forward bias is 0.25 - vt + swing);
the source junctions load the level shifters (0.5 uA, set by the contract). Dev bench hd3x, ss_hot,
the same cell with junction areas set to zero: -83.7, -98.4, -72.0 dB at vt = 0.04, 0.14, 0.24 V;
with only the drain junctions removed: -58.6, -58.3, -56.7 dB.

**Options, not taken.** M1/M2 as W=1 L=4 halves (same W/L, half the junction per gm): dev hd3, ss_hot,
-51.7, -61.7, -60.2 dB, but gm 9% lower and four times less area for matching and 1/f noise. In
layout, share each body-driven device's drain between its halves to halve the drain junction. The
THD row is set at fc = 10 kHz (vt near 0.2 V at ss_hot, 0.14 V at ff_hot), where one OTA is near -57 dB;
below fc, OTAs 1 and 3 of the biquad see nearly the same voltage, so their distortion is expected
to cancel in part (a hand argument, not simulated here).
