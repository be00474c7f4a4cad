# Biquad: common-mode error under mismatch moves the bodies and the gain (open)

**Seen.** Dev bench biquad_ac (bias block plus biquad with cir/bdota.spice as of 2026-12-23, vt bisected
to fc = 10 kHz), tt, 5 mismatch samples. Nominal figures are clean at all five corners (CM within
1.5 mV of vcm, bodies 0.242 to 0.259 V below vdd, gain at 1 kHz -0.03 to -0.05 dB). Under mismatch:

| sample | out CM - vcm | n1 CM - vcm | OTA 3 bodies below vdd (p, n) | vg_4 | gain at 1 kHz |
|---|---|---|---|---|---|
| 1 | +57.5 mV | -44.2 mV | 0.192, 0.210 V | 0.447 V | +0.39 dB |
| 2 | -110.5 mV | -2.7 mV | 0.372, 0.348 V | 0.367 V | -0.99 dB |
| 3 | -19.7 mV | +49.6 mV | 0.286, 0.233 V | 0.417 V | +0.00 dB |
| 4 | +42.8 mV | -35.0 mV | 0.209, 0.200 V | 0.448 V | +0.25 dB |
| 5 | +37.5 mV | -9.7 mV | 0.183, 0.246 V | 0.429 V | +0.38 dB |

The body window (vdd - 0.25 V +- 25 mV, design review R2) is broken in every sample, up to 0.372 V at
rest (sample 2), which leaves no room for the +-0.125 V swing of the THD run under the 0.4 V vsb row.
The CM error also exceeds the tune bench's 50 mV rule in sample 2.

**Cause.** The OTAs' level shifters follow their inputs' CM, so a CM error at out (OTA 3's input) or
n1 (OTA 4's input) moves those OTAs' bodies by the same amount. The triode pair's gm depends on its
source-body voltage, so OTA 3's gm moves and the DC gain gm1/gm3 with it: the gain error tracks
the out CM error in sign and roughly in size (table). The CM error itself is bdota's: n1 is sensed by OTA 2 alone and
out by OTA 4 alone, so each node's CM error is one cell's CMFB error. In these samples the gate
voltage that balances the triode pair against its sinks spread by 33 mV (sigma of vg_4) while the
output CM spread by 69 mV (sigma), so the CMFB's sensing turns about 0.5 V of output CM into 1 V at
cmo (a hand estimate from these two sigmas, not a measured gain): too little gain ahead of the point
where the mismatch enters.

**Fix (not in the biquad's files; for bdota's author).** More sensing gain ahead of cmo (wider or
higher-Vsd sense triodes, or a lower-gm cmo load) and better matching of the triode pair against the
CMFF devices and the sinks, so that the required vg spread maps to a few mV of CM. The biquad's joins
(one CMFB for n1, one for out) are not the cause: each node has exactly one sensing CMFB. Open.
